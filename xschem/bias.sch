v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: plain mirrors from the 10 uA iref: tails (vbp), cascode gates (vcp, vcn), I_T0 on vfp/vfn, vbn, iunit; vcm = VDD/2 from an rppd divider.} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=iunit}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=vfp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vfn}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=vcp}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vcn}
C {iopin.sym} -400 -200 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=vcm}
C {iopin.sym} -400 -160 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0
l=4u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=iref}
T {iref diode, 10 uA: two fingers of the 4u/4u unit (5 uA each), gate of every NMOS mirror here} 150 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MBNS
l=3u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 920 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=vbp}
T {5 uA into the vbn diode: copy of MDBP} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MDBN
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 1820 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l12 lab=vbn}
T {vbn diode: the contract's reference nmos 4u/4u at 5 uA} 1950 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MU
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -30 0 1 {name=l13 lab=dmu}
C {lab_pin.sym} 2720 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2720 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l16 lab=iref}
T {iunit: sinks 5 uA out of tdac's input diode, one unit of M0} 2850 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MFPS
l=4u
w=12.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=dfps}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=iref}
T {I_T0 = 16 uA = 3.2 units of M0 (32 LSB), out of the vfp diode: the 2.0 MHz point at least 10 codes from either end of the range at every corner (28 LSB left it 9 from code 0 at ff_hot)} 150 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 220 0 0 {name=MDFP
l=12u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 250 0 1 {name=l21 lab=vfp}
C {lab_pin.sym} 920 190 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 920 220 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 220 0 0 {name=l24 lab=vfp}
T {vfp diode: the contract's reference pmos 12u/12u ng=2 at I_T0 16 uA; two fingers as the gm's fp copies (one finger read them +0.3 to +0.8 % against it, 0.5 to 31.5 uA, three corners; doc/interfaces.md)} 1050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 220 0 0 {name=MFNS
l=12u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 250 0 1 {name=l25 lab=vfn}
C {lab_pin.sym} 1820 190 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 220 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1780 220 0 0 {name=l28 lab=vfp}
T {copy of MDFP (12u/12u ng=2, its finger split): 16 uA into the vfn diode} 1950 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 220 0 0 {name=MDFN
l=12u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 190 0 1 {name=l29 lab=vfn}
C {lab_pin.sym} 2720 250 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2720 220 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2680 220 0 0 {name=l32 lab=vfn}
T {vfn diode: the contract's reference nmos 16u/12u ng=2 at I_T0 16 uA; two fingers as the gm's fn copies (one finger read them -1.1 to -1.9 % against it, 0.5 to 31.5 uA, three corners; doc/interfaces.md)} 2850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MBPS
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=vbp}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l36 lab=iref}
T {5 uA out of the vbp diode} 150 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 440 0 0 {name=MDBP
l=3u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 470 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 920 410 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 920 440 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 440 0 0 {name=l40 lab=vbp}
T {vbp reference: pmos 8u/3u at 5 uA; gm tail 24u/3u = 15 uA, CM source 8u/6u, about 2.5 uA} 1050 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 440 0 0 {name=MCPS
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 410 0 1 {name=l41 lab=vcp}
C {lab_pin.sym} 1820 470 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1820 440 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1780 440 0 0 {name=l44 lab=iref}
T {5 uA out of the vcp stack} 1950 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 440 0 0 {name=MDCP1
l=1u
w=20u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 470 0 1 {name=l45 lab=acp}
C {lab_pin.sym} 2720 410 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 2720 440 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2680 440 0 0 {name=l48 lab=acp}
T {vcp stack, lower diode: near-weak inversion, sets the V_SD of the gm's PMOS mirror devices (about |Vth|)} 2850 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MDCP2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=vcp}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=acp}
C {lab_pin.sym} 20 660 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l52 lab=vcp}
T {vcp stack, upper diode: replica of the PMOS cascodes (12u/1u at 15 uA = 4u/1u at 5 uA)} 150 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 660 0 0 {name=MCNS
l=3u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 690 0 1 {name=l53 lab=vcn}
C {lab_pin.sym} 920 630 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 920 660 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 880 660 0 0 {name=l56 lab=vbp}
T {5 uA into the vcn stack: copy of MDBP} 1050 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=MDCN2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 630 0 1 {name=l57 lab=vcn}
C {lab_pin.sym} 1820 690 0 1 {name=l58 lab=acn}
C {lab_pin.sym} 1820 660 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1780 660 0 0 {name=l60 lab=vcn}
T {vcn stack, upper diode: replica of the NMOS cascodes (8u/2u at 15 uA), a little narrower for margin} 1950 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 660 0 0 {name=MDCN1
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 630 0 1 {name=l61 lab=acn}
C {lab_pin.sym} 2720 690 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2720 660 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2680 660 0 0 {name=l64 lab=acn}
T {vcn stack, lower diode: sets V_DS of M7/M7' about 0.7 V (Vdsat 0.3..0.6 over codes)} 2850 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RV1
w=1u
l=240u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 850 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 0 910 0 1 {name=l66 lab=vcm}
T {vcm divider top, 62 k: 27 uA at 3.3 V; drives gates only} 150 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 880 0 0 {name=RV2
w=1u
l=240u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 850 0 1 {name=l67 lab=vcm}
C {lab_pin.sym} 900 910 0 1 {name=l68 lab=vss}
T {vcm divider bottom, equal to RV1: vcm = VDD/2} 1050 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -120 0 0 {name=MUC
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -150 0 1 {name=l101 lab=iunit}
C {lab_pin.sym} 2720 -90 0 1 {name=l102 lab=dmu}
C {lab_pin.sym} 2720 -120 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2680 -120 0 0 {name=l104 lab=vcn}
T {MUC: cascode on vcn; holds MU's drain near M0's V_DS (about 0.95 V), so iunit is a true copy of iref/2 at the tdac pin's 1.3 to 2.2 V (uncascoded: +0.7 to +1.9 %)} 2850 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MFPC
l=1u
w=12.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l105 lab=vfp}
C {lab_pin.sym} 20 130 0 1 {name=l106 lab=dfps}
C {lab_pin.sym} 20 100 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l108 lab=vcn}
T {MFPC: cascode on vcn, as MUC, so that I_T0 and I_T (through iunit) are copies of iref at equal V_DS} 150 60 0 0 0.2 0.2 {}
