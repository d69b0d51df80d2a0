.subckt lp1 inp inn outp outn cmo cmi vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss
xg1 inn inp outp outn cmi vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg2 outp outn outp outn cmi vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xcm outp outn vcm cmo vbn vdd vss cmfb
* C: node total 7.31 pF differential (Gm 92 uS at 2.0 MHz); the MIM is the total less the gates of
* the gm inputs on n and the wire loads (half of each per-side part). Two anti-parallel halves, so
* each node carries one bottom plate.
xca outp outn cap_cmim w=46.1u l=46.1u
xcb outn outp cap_cmim w=46.1u l=46.1u
* estimated wire loads: 60 um of metal between three cells and the MIM pair, about 15 fF a side,
* plus a bottom plate of 2300 um2 over the substrate, about 15 fF on its node
xwp outp vss cparasitic c=30f
xwn outn vss cparasitic c=30f
xwcm cmi vss cparasitic c=5f
.ends lp1
