* model tdac: the tune current I_T that the tdac sets at codes 0, 1, 2, 4, 8, 16, 32 and 63, read by
* a 1:1 copy of the vtn reference (MN1, 32u/24u, two fingers; the gm's tn is its 2:1 copy, 64u/24u
* four fingers, and carries 2 x I_T) with its drain held at 1.1 V near the gm's own tn drain. The model takes I_T at any code as the sum of its bits' steps over
* code 0 (the DAC is binary-weighted) and checks that sum at code 63. Cells: bias, tdac.
* Writes one line a code: "modeltdac: code C it A".
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
rref vdd iref 100meg
xbias iref iunit vfp vfn vbp vcp vcn vbn vcm vdd vss bias
xdac d5 d4 d3 d2 d1 d0 iunit vtp vtn vdd vss tdac
* code pins: static levels through 1 kohm (vb5..vb0, set by the control block)
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
rb5 b5 d5 1k
rb4 b4 d4 1k
rb3 b3 d3 1k
rb2 b2 d2 1k
rb1 b1 d1 1k
rb0 b0 d0 1k
* the lines' loads: the 1:1 copy of MN1 (the ammeter vit reads I_T) and one of the vtp reference
* MP6 (12u/12u, two fingers, drain held at 1.8 V); DC only, so the gate area is no matter here
xmit itd vtn vss vss sg13_hv_nmos w=32u l=24u ng=2
vit itd 0 1.1
xmip itp vtp vdd vdd sg13_hv_pmos w=12u l=12u ng=2
vip itp 0 1.8
.options method=gear reltol=1e-4
.control
setplot const
let vsup = @vdd[dc]
* bit k of each code on pin dk
foreach c 0 1 2 4 8 16 32 63
  let pins_code = $c
.include benches/codepins.inc
  op
  let itc = -i(vit)
  echo "modeltdac: code $c it $&itc"
  destroy $curplot
  setplot const
end
.endc
.end
