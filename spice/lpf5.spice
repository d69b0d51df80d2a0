.subckt lpf5 inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm
+ cmo1 cmo2 cmo3 cmo4 cmo5 cmi1 cmi2 cmi3 cmi4 cmi5 vdd vss
xbias iref iunit vfp vfn vbp vcp vcn vbn vcm vdd vss bias
xdac d5 d4 d3 d2 d1 d0 iunit vtp vtn vdd vss tdac
xs1 inp inn a1p a1n cmo1 cmi1 vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss lp1
xs2 a1p a1n a2p a2n cmo2 cmi2 cmo3 cmi3 vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss bq_hq
xs3 a2p a2n outp outn cmo4 cmi4 cmo5 cmi5 vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss bq_lq
* estimated wire loads of the bias bus: each line runs past ten gm cells, about 600 um, 100 fF
xwtp vtp vss cparasitic c=100f
xwtn vtn vss cparasitic c=100f
xwfp vfp vss cparasitic c=100f
xwfn vfn vss cparasitic c=100f
xwbp vbp vss cparasitic c=100f
xwcp vcp vss cparasitic c=100f
xwcn vcn vss cparasitic c=100f
xwbn vbn vss cparasitic c=50f
xwcm vcm vss cparasitic c=50f
.ends lpf5
