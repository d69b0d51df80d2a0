v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdac: 6-bit binary-weighted tune-current DAC. I_T = code x I_LSB, I_LSB = iunit/10 = 0.5 uA (0 to 31.5 uA).
iunit (5 uA, sunk by bias) -> cascoded PMOS input MPR/MCR of 10 units; bit k copies 2^k units; NMOS switch MSk,
gated directly by dk (on at dk = vdd), steers the branch into the vtn diode MN1. MN2 copies vtn 1:1 into
the vtp diode MP6. No logic; its own currents beyond I_T and its copy are I_T/4 (MCN2 bias), MPS and the keep-alive MK1..MK5 (below).
Unit: sg13_hv_pmos w=2u l=8u (one finger). Branch k is ONE device of 2^k unit fingers (w = 2^k x 2u, ng = 2^k,
each finger exactly a unit): the kit scales mismatch by total w*l, so the branch has the sigma of 2^k
independent units (m would share one draw), and narrow-width/end effects track finger by finger.} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPR
l=8u
w=20u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MCR
l=1u
w=20u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=iunit}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=x}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=R1
w=0.5e-6
l=194e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -210 0 1 {name=l9 lab=a}
C {lab_pin.sym} 0 -150 0 1 {name=l10 lab=iunit}
T {MPR: 10 units, w=20u l=8u ng=10, input of iunit (5 uA), so a unit carries 0.5 uA. Vov ~0.3 V;
A_VT 4.5 mV.um over 16 um2 gives sigma(I)/I ~0.6 % a unit.
MCR (w=20u l=1u ng=10) and MC0..MC5 (2^k fingers of w=2u l=1u): cascodes, so a unit's V_SD is the
reference's whatever vtn is (unit alone: ~0.15 %/V, up to 0.3 % at code 1). Self-biased: iunit
flows through R1 (rppd w=0.5u l=194u, ~100 kohm, +-10 %), cascode gates at iunit, mirror gates at
a = iunit + 0.5 V. 100 kohm centres the window: V_SD - Vdsat of MPR 0.24..0.34 V and of MCR
0.25..0.44 V over the corners (rppd, not rhigh: rhigh's +-25 % and -2300 ppm/K close it).
The pin iunit sits at vdd - V_SG - 0.5 V: about 1.8 V at tt, 1.35 V ss_cold, 2.2 V ff_hot.} -560 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -400 0 0 {name=MP0
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -370 0 1 {name=l11 lab=x0}
C {lab_pin.sym} 240 -400 0 0 {name=l12 lab=a}
C {lab_pin.sym} 280 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 280 -400 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -300 0 0 {name=MC0
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -270 0 1 {name=l15 lab=n0}
C {lab_pin.sym} 240 -300 0 0 {name=l16 lab=iunit}
C {lab_pin.sym} 280 -330 0 1 {name=l17 lab=x0}
C {lab_pin.sym} 280 -300 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -120 0 0 {name=MS0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -150 0 1 {name=l19 lab=n0}
C {lab_pin.sym} 240 -120 0 0 {name=l20 lab=d0}
C {lab_pin.sym} 280 -90 0 1 {name=l21 lab=vtn}
C {lab_pin.sym} 280 -120 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 -400 0 0 {name=MP1
l=8u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 450 -370 0 1 {name=l23 lab=x1}
C {lab_pin.sym} 410 -400 0 0 {name=l24 lab=a}
C {lab_pin.sym} 450 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 450 -400 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 -300 0 0 {name=MC1
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 450 -270 0 1 {name=l27 lab=n1}
C {lab_pin.sym} 410 -300 0 0 {name=l28 lab=iunit}
C {lab_pin.sym} 450 -330 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 450 -300 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 -120 0 0 {name=MS1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 450 -150 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 410 -120 0 0 {name=l32 lab=d1}
C {lab_pin.sym} 450 -90 0 1 {name=l33 lab=vtn}
C {lab_pin.sym} 450 -120 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP2
l=8u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -370 0 1 {name=l35 lab=x2}
C {lab_pin.sym} 580 -400 0 0 {name=l36 lab=a}
C {lab_pin.sym} 620 -430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MC2
l=1u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -270 0 1 {name=l39 lab=n2}
C {lab_pin.sym} 580 -300 0 0 {name=l40 lab=iunit}
C {lab_pin.sym} 620 -330 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 620 -300 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -120 0 0 {name=MS2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -150 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 580 -120 0 0 {name=l44 lab=d2}
C {lab_pin.sym} 620 -90 0 1 {name=l45 lab=vtn}
C {lab_pin.sym} 620 -120 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 770 -400 0 0 {name=MP3
l=8u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 790 -370 0 1 {name=l47 lab=x3}
C {lab_pin.sym} 750 -400 0 0 {name=l48 lab=a}
C {lab_pin.sym} 790 -430 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 790 -400 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 770 -300 0 0 {name=MC3
l=1u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 790 -270 0 1 {name=l51 lab=n3}
C {lab_pin.sym} 750 -300 0 0 {name=l52 lab=iunit}
C {lab_pin.sym} 790 -330 0 1 {name=l53 lab=x3}
C {lab_pin.sym} 790 -300 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 -120 0 0 {name=MS3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 790 -150 0 1 {name=l55 lab=n3}
C {lab_pin.sym} 750 -120 0 0 {name=l56 lab=d3}
C {lab_pin.sym} 790 -90 0 1 {name=l57 lab=vtn}
C {lab_pin.sym} 790 -120 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -400 0 0 {name=MP4
l=8u
w=32u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 -370 0 1 {name=l59 lab=x4}
C {lab_pin.sym} 920 -400 0 0 {name=l60 lab=a}
C {lab_pin.sym} 960 -430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 960 -400 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -300 0 0 {name=MC4
l=1u
w=32u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 -270 0 1 {name=l63 lab=n4}
C {lab_pin.sym} 920 -300 0 0 {name=l64 lab=iunit}
C {lab_pin.sym} 960 -330 0 1 {name=l65 lab=x4}
C {lab_pin.sym} 960 -300 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -120 0 0 {name=MS4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 960 -150 0 1 {name=l67 lab=n4}
C {lab_pin.sym} 920 -120 0 0 {name=l68 lab=d4}
C {lab_pin.sym} 960 -90 0 1 {name=l69 lab=vtn}
C {lab_pin.sym} 960 -120 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 -400 0 0 {name=MP5
l=8u
w=64u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1130 -370 0 1 {name=l71 lab=x5}
C {lab_pin.sym} 1090 -400 0 0 {name=l72 lab=a}
C {lab_pin.sym} 1130 -430 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1130 -400 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 -300 0 0 {name=MC5
l=1u
w=64u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1130 -270 0 1 {name=l75 lab=n5}
C {lab_pin.sym} 1090 -300 0 0 {name=l76 lab=iunit}
C {lab_pin.sym} 1130 -330 0 1 {name=l77 lab=x5}
C {lab_pin.sym} 1130 -300 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1110 -120 0 0 {name=MS5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1130 -150 0 1 {name=l79 lab=n5}
C {lab_pin.sym} 1090 -120 0 0 {name=l80 lab=d5}
C {lab_pin.sym} 1130 -90 0 1 {name=l81 lab=vtn}
C {lab_pin.sym} 1130 -120 0 1 {name=l82 lab=vss}
T {MP0..MP5: 1,2,4,8,16,32 unit fingers (w=2^k x 2u, l=8u, ng=2^k), each under its cascode MCk.
MS0..MS5: series switches, sg13_hv_nmos w=1u l=0.45u, gate = bit: on-drop < 0.1 V at 16 uA even at ss_cold
(V_GS = vdd - vtn > 1.6 V), and behind the cascode the drop costs nothing; minimum size keeps the
injected charge small. Off: the branch's nodes rise to vdd and it carries no current (code 0 = I_T 0).
Series switch, not a steering pair: no inverter and no dump path (so no current of its own), the bit
drives the gate directly; the cost is a short re-charge of the branch's drain on turn-on (< 1 us).} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 150 0 0 {name=MN1
l=24u
w=32u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 120 0 1 {name=l83 lab=vtn}
C {lab_pin.sym} 240 150 0 0 {name=l84 lab=vtn}
C {lab_pin.sym} 280 180 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 280 150 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 250 0 0 {name=MN2
l=24u
w=32u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 220 0 1 {name=l87 lab=z2}
C {lab_pin.sym} 480 250 0 0 {name=l88 lab=vtn}
C {lab_pin.sym} 520 280 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=MCN2
l=2u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 120 0 1 {name=l91 lab=vtp}
C {lab_pin.sym} 480 150 0 0 {name=l92 lab=g2}
C {lab_pin.sym} 520 180 0 1 {name=l93 lab=z2}
C {lab_pin.sym} 520 150 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 30 0 0 {name=MP6
l=12u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 60 0 1 {name=l95 lab=vtp}
C {lab_pin.sym} 480 30 0 0 {name=l96 lab=vtp}
C {lab_pin.sym} 520 0 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=MN3
l=12u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 220 0 1 {name=l99 lab=z3}
C {lab_pin.sym} 680 250 0 0 {name=l100 lab=z3}
C {lab_pin.sym} 720 280 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=MCN3
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 120 0 1 {name=l103 lab=g2}
C {lab_pin.sym} 680 150 0 0 {name=l104 lab=g2}
C {lab_pin.sym} 720 180 0 1 {name=l105 lab=z3}
C {lab_pin.sym} 720 150 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 30 0 0 {name=MP7
l=12u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 60 0 1 {name=l107 lab=g2}
C {lab_pin.sym} 680 30 0 0 {name=l108 lab=vtp}
C {lab_pin.sym} 720 0 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 30 0 0 {name=MPS
l=16u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 60 0 1 {name=l111 lab=g2}
C {lab_pin.sym} 880 30 0 0 {name=l112 lab=a}
C {lab_pin.sym} 920 0 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l114 lab=vdd}
T {MN1: the contract's NMOS reference, w=32u l=24u ng=2, diode: vtn carries I_T. The gm's tn copies are that device
(4x the area of 16u/12u, two fingers): 16u/12u ng=1 read them 0 to +4.6 % off (finger width, L; doc/interfaces.md).
MN2: 1:1 copy of MN1 (same w, l, ng) sinking I_T from MP6, the contract's PMOS reference
(w=12u l=12u ng=2, two fingers as the gm's tp copies; diode: vtp carries I_T). At 0.5 uA the NMOS moves up to ~0.9 %/V with V_DS, and
vtp sits 1.8 V above vtn at code 1, so MCN2 cascodes MN2 and holds its drain z2 at vtn:
MCN2 w=16u l=2u (Vov ~0.23 V at 31.5 uA), gate g2 = z3 + V_GS(MCN3), where MN3 (w=4u l=12u, W/L 1/4 of MN1's,
diode) and MCN3 (w=4u l=2u, 1/4 of MCN2) carry I_T/4 from MP7 (w=3u l=12u, 1/4 of MP6): same current
densities, so z3 = vtn and z2 = z3. Cost: I_T/4 (<= 8 uA). At high codes vtp drops below vtn + Vdsat
(ss_cold, code 63: vtp ~0.8 V); MCN2 then leaves saturation and MN2 sits at V_DS ~ vtp, still saturated.
MPS: w=1u l=16u on the iunit mirror, ~0.13 uA into g2 at every code. Without it the loop
g2 -> MCN2 -> vtp -> MP7 -> g2 has a second, zero-current state (g2 = 0, vtp = vdd: met at ss_cold
codes 52 and 54). At code 1 it lifts z2 to vtn + 0.09 V (MN2 +0.13 %); from code ~8 up it is lost in I_T/4.} 850 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 30 0 0 {name=MK1
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 60 0 1 {name=lkMK1d lab=k1}
C {lab_pin.sym} 1480 30 0 0 {name=lkMK1g lab=a}
C {lab_pin.sym} 1520 0 0 1 {name=lkMK1s lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=lkMK1b lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MK2
l=4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 120 0 1 {name=lkMK2d lab=k1}
C {lab_pin.sym} 1480 150 0 0 {name=lkMK2g lab=k1}
C {lab_pin.sym} 1520 180 0 1 {name=lkMK2s lab=vss}
C {lab_pin.sym} 1520 150 0 1 {name=lkMK2b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 150 0 0 {name=MK3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 120 0 1 {name=lkMK3d lab=k4}
C {lab_pin.sym} 1680 150 0 0 {name=lkMK3g lab=k1}
C {lab_pin.sym} 1720 180 0 1 {name=lkMK3s lab=vss}
C {lab_pin.sym} 1720 150 0 1 {name=lkMK3b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 30 0 0 {name=MK4
l=4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 60 0 1 {name=lkMK4d lab=k4}
C {lab_pin.sym} 1680 30 0 0 {name=lkMK4g lab=k4}
C {lab_pin.sym} 1720 0 0 1 {name=lkMK4s lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=lkMK4b lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 30 0 0 {name=MK5
l=6u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 60 0 1 {name=lkMK5d lab=vtn}
C {lab_pin.sym} 1880 30 0 0 {name=lkMK5g lab=k4}
C {lab_pin.sym} 1920 0 0 1 {name=lkMK5s lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=lkMK5b lab=vdd}
T {Keep-alive current I_K into vtn (MK1..MK5), so that code 0 has a defined operating point. Without it every
device on vtn, vtp, z2 and MP7's loop carries only leakage at code 0 (3e-17 A at ss_cold, -40 C), and ngspice's
gmin and source stepping fail (the op is found only by its transient fallback); 10 pA already defines it.
A two-stage divider, each node of it at 2 nA or more, in place of one 1/2000-unit device (w=0.3u, l > 1 mm):
MK1: w=0.5u l=20u on the unit gate a, W/L 1/40 against the unit's 1/4: about 1/10 unit, 55 nA.
MK2: w=10u l=4u, NMOS diode at k1 (weak inversion at 55 nA).
MK3: w=1u l=10u on k1, W/L 0.1 against MK2's 2.5: about 2.2 nA out of the PMOS diode MK4 (w=4u l=4u).
MK5: w=0.5u l=6u on k4, W/L 1/12 of MK4's: I_K = 0.33 nA ss_cold, 0.28 nA tt, 0.26 nA ff_hot
(the weak-inversion ratios move with V_T(L); any value from 10 pA to 1 nA serves).
Cost: I_T = code x I_LSB + I_K, +0.05 to +0.07 % at code 1, and every tune copy carries I_K; in the gm,
tp and tn both carry it, so M3's current is unchanged and a_i moves by I_K/I_LSB = 0.0006 code.
A first version with MK3 at 0.1 nA into MK4 (w=0.3u l=20u, 2u/8u diode) left k4 at 250 Mohm and
the whole filter's op at code 63, ss_cold, again needed the transient fallback.} 1500 240 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p0 lab=d5}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=d4}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=d3}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=d2}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=d1}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=d0}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=iunit}
C {opin.sym} -300 -160 0 0 {name=p7 lab=vtp}
C {opin.sym} -300 -140 0 0 {name=p8 lab=vtn}
C {iopin.sym} -300 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p10 lab=vss}
