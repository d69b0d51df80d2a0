.subckt snelltune inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd vss
xf inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm c1 c2 c3 c4 c5 c1 c2 c3 c4 c5 vdd vss lpf5
.ends snelltune
