.subckt lp1 inp inn outp outn cmo cmi vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd vss
xg1 inn inp outp outn cmi vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xg2 outp outn outp outn cmi vtp vtn vfp vfn vbp vcp vcn vdd vss gm
xcm outp outn vcm cmo vbn vdd vss cmfb
* C: node total 14.6 pF differential (Gm 184 uS at 2.0 MHz, the cells at k = 2); the MIM is the total
* less the gates of the gm inputs on n, the wire loads (half of each per-side part) and the load of
* the driven cells' C_C (taken as 0.75 pF differential a gm input, with its series 1/gm). The nodes'
* impedance matrix reads the total back as 14.81 pF (model bench, tt; gm, cmfb, bias, tdac and
* bq_hq extracted). Two anti-parallel halves, so each node carries one bottom plate.
xca outp outn cap_cmim w=61.6u l=61.6u
xcb outn outp cap_cmim w=61.6u l=61.6u
* estimated wire loads: 60 um of metal between three cells and the MIM pair, about 15 fF a side,
* plus a bottom plate of 3800 um2 (61.6u square) over the substrate, about 22 fF on its node
xwp outp vss cparasitic c=37f
xwn outn vss cparasitic c=37f
xwcm cmi vss cparasitic c=5f
.ends lp1
