v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm: tunable transconductor (unbalanced mirror, split tails, cascoded outputs), at twice the first design's widths (k = 2, for offset). Gm = 2*a_i/R_S', a_i = 1 + R_T*sqrt(K/I_B)*(I_T - I_T0). Inverting: i(outp) = -Gm*(inp-inn). C_C leads through the outputs' fixed CM paths, so the mirror group is sized for offset against a flat lag. M7/M7' cascoded by vcn on both paths.} -400 -420 0 0 0.5 0.5 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=cmc}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=vtp}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vtn}
C {iopin.sym} -400 -200 0 0 {name=p8 lab=vfp}
C {iopin.sym} -400 -180 0 0 {name=p9 lab=vfn}
C {iopin.sym} -400 -160 0 0 {name=p10 lab=vbp}
C {iopin.sym} -400 -140 0 0 {name=p11 lab=vcp}
C {iopin.sym} -400 -120 0 0 {name=p12 lab=vcn}
C {iopin.sym} -400 -100 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MTAILp
l=3u
w=48u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=sp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=vbp}
T {split tail I_B = 30 uA: 6x the vbp diode of bias (8u/3u, 5 uA), the cell at twice its first width (k = 2: offset / sqrt(2) at the same poles); Vdsat 0.26 V, 0.25 V margin at ss_cold; WL 144 for tail match} 150 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M1p
l=0.7u
w=112u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 920 -30 0 1 {name=l6 lab=sp}
C {lab_pin.sym} 920 0 0 1 {name=l7 lab=sp}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=inp}
T {input, body at own source (headroom): 112u/0.7u, k = 2 (gm1*R_S 2.4 as at k = 1); L 0.7u keeps the Cgs lag small} 1050 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M3p
l=4.24u
w=17u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=dp}
C {lab_pin.sym} 1820 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l12 lab=dp}
T {mirror input diode at D, I_B: W/L 4 as M7 (Vov 0.3) at 17u/4.24u, twice M7's area: M3 moves both copies of its side and sits on D, where a femtofarad costs half the lag it costs on G; the lag it adds is flat over the corners and C_C takes it (M3 was a third of the offset variance at M7's size: model bench, tt)} 1950 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 0 0 0 {name=RTp
w=4u
l=22u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 -30 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 2700 30 0 1 {name=l14 lab=gp}
T {R_T 7.6 k (4u/22u, k = 2): R_T*gm3 as at k = 1, t = 0.0215/LSB; w 4u for match} 2850 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M7p
l=3u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=x7p}
C {lab_pin.sym} 20 250 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=gp}
T {output device, M3's W/L (a_i^2*I_B) at 12u/3u: four times the k = 1 area at k = 2, for offset; its lag on G is flat over the corners and C_C takes it. Turns in the PMOS mirror to outp} 150 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 220 0 0 {name=MC7p
l=2u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=yp}
C {lab_pin.sym} 920 250 0 1 {name=l20 lab=x7p}
C {lab_pin.sym} 920 220 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 880 220 0 0 {name=l22 lab=vcn}
T {cascode of M7 on vcn (16u/2u): gives M7 the same V_DS as M7' so their copies cancel at the output} 1050 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=M7Bp
l=3u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 190 0 1 {name=l23 lab=x8p}
C {lab_pin.sym} 1820 250 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1780 220 0 0 {name=l26 lab=gp}
T {output device M7', as M7 (a_i^2*I_B), sinks at outn} 1950 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 220 0 0 {name=MC7Bp
l=2u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 190 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 2720 250 0 1 {name=l28 lab=x8p}
C {lab_pin.sym} 2720 220 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2680 220 0 0 {name=l30 lab=vcn}
T {cascode of M7' on vcn: r_out; W/L 8 Vov 0.25 keeps the output above 1.0 V} 2850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MP1p
l=2u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l31 lab=zp}
C {lab_pin.sym} 20 410 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=yp}
T {PMOS mirror input (wide-swing, gate at y): 12u/2u, the k = 1 W/L (Vov 0.5) at four times the area at k = 2, its current error halved; the y pole's lag (most at ff_hot) is taken by C_C. Twice the L at the same W lost the CM balance at code 63, ss_cold 3.0 V (headroom)} 150 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 440 0 0 {name=MPC1p
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 470 0 1 {name=l35 lab=yp}
C {lab_pin.sym} 920 410 0 1 {name=l36 lab=zp}
C {lab_pin.sym} 920 440 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 880 440 0 0 {name=l38 lab=vcp}
T {cascode of mirror input on vcp (24u/1u): sets MP1's V_SD equal to MP2's} 1050 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 440 0 0 {name=MP2p
l=2u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 470 0 1 {name=l39 lab=z2p}
C {lab_pin.sym} 1820 410 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1820 440 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1780 440 0 0 {name=l42 lab=yp}
T {PMOS mirror output, 1:1 with MP1, to outp} 1950 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 440 0 0 {name=MPC2p
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 470 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 2720 410 0 1 {name=l44 lab=z2p}
C {lab_pin.sym} 2720 440 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2680 440 0 0 {name=l46 lab=vcp}
T {cascode of the mirror output on vcp: r_out; Vov 0.2} 2850 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MTPp
l=12u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 1 {name=l47 lab=gp}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=vtp}
T {tune tp: 2*I_T into G, a 2:1 copy (four fingers) of the vtp reference (tdac MP6 12u/12u, two fingers)} 150 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 660 0 0 {name=MTNp
l=24u
w=64u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 630 0 1 {name=l51 lab=dp}
C {lab_pin.sym} 920 690 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 920 660 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 880 660 0 0 {name=l54 lab=vtn}
T {tune tn: 2*I_T out of D, a 2:1 copy (four fingers) of the vtn reference (tdac MN1 32u/24u, two fingers); its current error reaches the input through R_S'/2} 1050 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 660 0 0 {name=MFPp
l=12u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 690 0 1 {name=l55 lab=dp}
C {lab_pin.sym} 1820 630 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1820 660 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 660 0 0 {name=l58 lab=vfp}
T {tune fp: 2*I_T0 into D, a 2:1 copy (four fingers) of the vfp reference (bias MDFP 12u/12u, two fingers)} 1950 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 660 0 0 {name=MFNp
l=12u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 630 0 1 {name=l59 lab=gp}
C {lab_pin.sym} 2720 690 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 2720 660 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2680 660 0 0 {name=l62 lab=vfn}
T {tune fn: 2*I_T0 out of G, a 2:1 copy (four fingers) of the vfn reference (bias MDFN 16u/12u, two fingers); more area would put drain junction on G} 2850 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MCSp
l=6u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 910 0 1 {name=l63 lab=csp}
C {lab_pin.sym} 20 850 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=vbp}
T {fixed CM source, about 10 uA into outp: 32u/6u, long for match; the DC of the output's fixed CM path, whose cascode sources (cs, tr) take C_C. The CMFB trims the sum, so its L need not match the vbp diode's} 150 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 880 0 0 {name=MCCp
l=1u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 910 0 1 {name=l67 lab=outp}
C {lab_pin.sym} 920 850 0 1 {name=l68 lab=csp}
C {lab_pin.sym} 920 880 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 880 880 0 0 {name=l70 lab=vcp}
T {cascode of the fixed CM source on vcp, 40u/1u: wide and short (weak inversion) so that cs, its source, is a low 1/gm for C_C's current: the pole gm/C_C above 30 MHz keeps the stopband (at 5 uA and 10u/1u into cs alone, 6 MHz attenuation fell 6 dB)} 1050 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 880 0 0 {name=MTRp
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 850 0 1 {name=l71 lab=trp}
C {lab_pin.sym} 1820 910 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1820 880 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1780 880 0 0 {name=l74 lab=cmc}
T {CM trim, gate cmc: two fingers of the contract's 2u/2u (k = 2), about 6 uA at balance (cmc near 0.81 V, as at k = 1); its gate area is the ctl pole of the CM loop, so the path's extra current goes through MFS, not the trim (a trim carrying it all took the CM margin under 55 deg at ss_cold)} 1950 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 880 0 0 {name=MTCp
l=1u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 850 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 2720 910 0 1 {name=l76 lab=trp}
C {lab_pin.sym} 2720 880 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2680 880 0 0 {name=l78 lab=vcn}
T {cascode of the trim path on vcn, 40u/1u: wide and short, as MCC, so that tr is a low 1/gm for C_C's current} 2850 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MTAILn
l=3u
w=48u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1130 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 20 1070 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l82 lab=vbp}
T {split tail I_B = 30 uA: 6x the vbp diode of bias (8u/3u, 5 uA), the cell at twice its first width (k = 2: offset / sqrt(2) at the same poles); Vdsat 0.26 V, 0.25 V margin at ss_cold; WL 144 for tail match} 150 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 0 {name=M1n
l=0.7u
w=112u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1130 0 1 {name=l83 lab=dn}
C {lab_pin.sym} 920 1070 0 1 {name=l84 lab=sn}
C {lab_pin.sym} 920 1100 0 1 {name=l85 lab=sn}
C {lab_pin.sym} 880 1100 0 0 {name=l86 lab=inn}
T {input, body at own source (headroom): 112u/0.7u, k = 2 (gm1*R_S 2.4 as at k = 1); L 0.7u keeps the Cgs lag small} 1050 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1100 0 0 {name=M3n
l=4.24u
w=17u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1070 0 1 {name=l87 lab=dn}
C {lab_pin.sym} 1820 1130 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1820 1100 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1780 1100 0 0 {name=l90 lab=dn}
T {mirror input diode at D, I_B: W/L 4 as M7 (Vov 0.3) at 17u/4.24u, twice M7's area: M3 moves both copies of its side and sits on D, where a femtofarad costs half the lag it costs on G; the lag it adds is flat over the corners and C_C takes it (M3 was a third of the offset variance at M7's size: model bench, tt)} 1950 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 1100 0 0 {name=RTn
w=4u
l=22u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 1070 0 1 {name=l91 lab=dn}
C {lab_pin.sym} 2700 1130 0 1 {name=l92 lab=gn}
T {R_T 7.6 k (4u/22u, k = 2): R_T*gm3 as at k = 1, t = 0.0215/LSB; w 4u for match} 2850 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=M7n
l=3u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1290 0 1 {name=l93 lab=x7n}
C {lab_pin.sym} 20 1350 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l96 lab=gn}
T {output device, M3's W/L (a_i^2*I_B) at 12u/3u: four times the k = 1 area at k = 2, for offset; its lag on G is flat over the corners and C_C takes it. Turns in the PMOS mirror to outn} 150 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1320 0 0 {name=MC7n
l=2u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1290 0 1 {name=l97 lab=yn}
C {lab_pin.sym} 920 1350 0 1 {name=l98 lab=x7n}
C {lab_pin.sym} 920 1320 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 880 1320 0 0 {name=l100 lab=vcn}
T {cascode of M7 on vcn (16u/2u): gives M7 the same V_DS as M7' so their copies cancel at the output} 1050 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1320 0 0 {name=M7Bn
l=3u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1290 0 1 {name=l101 lab=x8n}
C {lab_pin.sym} 1820 1350 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1820 1320 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1780 1320 0 0 {name=l104 lab=gn}
T {output device M7', as M7 (a_i^2*I_B), sinks at outp} 1950 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1320 0 0 {name=MC7Bn
l=2u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 1290 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 2720 1350 0 1 {name=l106 lab=x8n}
C {lab_pin.sym} 2720 1320 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2680 1320 0 0 {name=l108 lab=vcn}
T {cascode of M7' on vcn: r_out; W/L 8 Vov 0.25 keeps the output above 1.0 V} 2850 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MP1n
l=2u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l109 lab=zn}
C {lab_pin.sym} 20 1510 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l112 lab=yn}
T {PMOS mirror input (wide-swing, gate at y): 12u/2u, the k = 1 W/L (Vov 0.5) at four times the area at k = 2, its current error halved; the y pole's lag (most at ff_hot) is taken by C_C. Twice the L at the same W lost the CM balance at code 63, ss_cold 3.0 V (headroom)} 150 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1540 0 0 {name=MPC1n
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1570 0 1 {name=l113 lab=yn}
C {lab_pin.sym} 920 1510 0 1 {name=l114 lab=zn}
C {lab_pin.sym} 920 1540 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 880 1540 0 0 {name=l116 lab=vcp}
T {cascode of mirror input on vcp (24u/1u): sets MP1's V_SD equal to MP2's} 1050 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1540 0 0 {name=MP2n
l=2u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1570 0 1 {name=l117 lab=z2n}
C {lab_pin.sym} 1820 1510 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1820 1540 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1780 1540 0 0 {name=l120 lab=yn}
T {PMOS mirror output, 1:1 with MP1, to outn} 1950 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1540 0 0 {name=MPC2n
l=1u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 1570 0 1 {name=l121 lab=outn}
C {lab_pin.sym} 2720 1510 0 1 {name=l122 lab=z2n}
C {lab_pin.sym} 2720 1540 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2680 1540 0 0 {name=l124 lab=vcp}
T {cascode of the mirror output on vcp: r_out; Vov 0.2} 2850 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MTPn
l=12u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1790 0 1 {name=l125 lab=gn}
C {lab_pin.sym} 20 1730 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l128 lab=vtp}
T {tune tp: 2*I_T into G, a 2:1 copy (four fingers) of the vtp reference (tdac MP6 12u/12u, two fingers)} 150 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1760 0 0 {name=MTNn
l=24u
w=64u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1730 0 1 {name=l129 lab=dn}
C {lab_pin.sym} 920 1790 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 920 1760 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 880 1760 0 0 {name=l132 lab=vtn}
T {tune tn: 2*I_T out of D, a 2:1 copy (four fingers) of the vtn reference (tdac MN1 32u/24u, two fingers); its current error reaches the input through R_S'/2} 1050 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1760 0 0 {name=MFPn
l=12u
w=24u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1790 0 1 {name=l133 lab=dn}
C {lab_pin.sym} 1820 1730 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1820 1760 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1780 1760 0 0 {name=l136 lab=vfp}
T {tune fp: 2*I_T0 into D, a 2:1 copy (four fingers) of the vfp reference (bias MDFP 12u/12u, two fingers)} 1950 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1760 0 0 {name=MFNn
l=12u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 1730 0 1 {name=l137 lab=gn}
C {lab_pin.sym} 2720 1790 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2720 1760 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2680 1760 0 0 {name=l140 lab=vfn}
T {tune fn: 2*I_T0 out of G, a 2:1 copy (four fingers) of the vfn reference (bias MDFN 16u/12u, two fingers); more area would put drain junction on G} 2850 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=MCSn
l=6u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2010 0 1 {name=l141 lab=csn}
C {lab_pin.sym} 20 1950 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 20 1980 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l144 lab=vbp}
T {fixed CM source, about 10 uA into outn: 32u/6u, long for match; the DC of the output's fixed CM path, whose cascode sources (cs, tr) take C_C. The CMFB trims the sum, so its L need not match the vbp diode's} 150 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1980 0 0 {name=MCCn
l=1u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 2010 0 1 {name=l145 lab=outn}
C {lab_pin.sym} 920 1950 0 1 {name=l146 lab=csn}
C {lab_pin.sym} 920 1980 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 880 1980 0 0 {name=l148 lab=vcp}
T {cascode of the fixed CM source on vcp, 40u/1u: wide and short (weak inversion) so that cs, its source, is a low 1/gm for C_C's current: the pole gm/C_C above 30 MHz keeps the stopband (at 5 uA and 10u/1u into cs alone, 6 MHz attenuation fell 6 dB)} 1050 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1980 0 0 {name=MTRn
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1950 0 1 {name=l149 lab=trn}
C {lab_pin.sym} 1820 2010 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 1820 1980 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1780 1980 0 0 {name=l152 lab=cmc}
T {CM trim, gate cmc: two fingers of the contract's 2u/2u (k = 2), about 6 uA at balance (cmc near 0.81 V, as at k = 1); its gate area is the ctl pole of the CM loop, so the path's extra current goes through MFS, not the trim (a trim carrying it all took the CM margin under 55 deg at ss_cold)} 1950 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1980 0 0 {name=MTCn
l=1u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 1950 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 2720 2010 0 1 {name=l154 lab=trn}
C {lab_pin.sym} 2720 1980 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2680 1980 0 0 {name=l156 lab=vcn}
T {cascode of the trim path on vcn, 40u/1u: wide and short, as MCC, so that tr is a low 1/gm for C_C's current} 2850 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2200 0 0 {name=RS
w=6u
l=25u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 2170 0 1 {name=l157 lab=sp}
C {lab_pin.sym} 0 2230 0 1 {name=l158 lab=sn}
T {R_S 5.75 k (6u/25u, k = 2) between the split-tail sources (no DC): R_S' = R_S + 2/gm1, Gm 184 uS near the best code} 150 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2200 0 0 {name=CCp
model=cap_cmim
w=30u
l=17.15u
m=2
spiceprefix=X
}
C {lab_pin.sym} 900 2170 0 1 {name=l159 lab=csp}
C {lab_pin.sym} 900 2230 0 1 {name=l160 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1350 2200 0 0 {name=CTp
model=cap_cmim
w=30u
l=17.15u
m=2
spiceprefix=X
}
C {lab_pin.sym} 1350 2170 0 1 {name=l163 lab=trp}
C {lab_pin.sym} 1350 2230 0 1 {name=l164 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1800 2200 0 0 {name=CCn
model=cap_cmim
w=30u
l=17.15u
m=2
spiceprefix=X
}
C {lab_pin.sym} 1800 2170 0 1 {name=l161 lab=csn}
C {lab_pin.sym} 1800 2230 0 1 {name=l162 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 2250 2200 0 0 {name=CTn
model=cap_cmim
w=30u
l=17.15u
m=2
spiceprefix=X
}
C {lab_pin.sym} 2250 2170 0 1 {name=l165 lab=trn}
C {lab_pin.sym} 2250 2230 0 1 {name=l166 lab=inp}
T {C_C, the phase-delay capacitor, as four capacitors of 1.55 pF, each two MIMs of 30u x 17.15u in parallel (m = 2: the kit's Magic generator draws a cap_cmim 30 um a side at most): from inn into the cascode sources of outp's fixed CM path (cs_p under MCC, tr_p under MTC), from inp into those of outn, bottom plate on the input (an integrator node, which absorbs it). These nodes carry no signal of their own, so the injected current leaves at the output as s*C*v(other input): a lead C_S/(2*Gm), C_S the two MIMs of a side, which at the best code (Gm = 2*pi*fc*C_node) is a ratio of MIMs, flat over the corners as the mirror's lag is. Across R_S, the technique's place, its lead went as R_S*C_C (x1.7 and x0.54 over the corners) and held +-1.5 deg only with the mirror at a quarter of this area. Sized on the extracted cell to centre its phase at 2 MHz: gm_cell bench, gm, bias and tdac extracted, +0.12 deg tt, +0.53 ss_cold, -0.52 ff_hot (one 28.6u x 28.6u MIM each: -1.09, -0.80, -1.62)} 1050 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 880 0 0 {name=MFSp
l=12u
w=4.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 850 0 1 {name=l170 lab=trp}
C {lab_pin.sym} 3620 910 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3620 880 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 3580 880 0 0 {name=l173 lab=vfn}
T {fixed sink of the trim path on vfn: 4.2u/12u, about a quarter of the vfn reference MDFN (16u/12u), 4.2 uA at I_T0 16 uA, so that the path carries about 10 uA while the trim keeps its size (with 6.4u the loops' static CM error was 98 mV: tune, tt, schematic); long, since its error current goes to the output} 3750 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1980 0 0 {name=MFSn
l=12u
w=4.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 1950 0 1 {name=l174 lab=trn}
C {lab_pin.sym} 3620 2010 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3620 1980 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 3580 1980 0 0 {name=l177 lab=vfn}
T {fixed sink of the trim path on vfn: 4.2u/12u, about a quarter of the vfn reference MDFN (16u/12u), 4.2 uA at I_T0 16 uA, so that the path carries about 10 uA while the trim keeps its size (with 6.4u the loops' static CM error was 98 mV: tune, tt, schematic); long, since its error current goes to the output} 3750 1940 0 0 0.2 0.2 {}
