* model cell fixture: the outside world of one gm cell for the model's block runs, as in the gm_cell
* bench (its header says why each part is there). The top file that includes this one sets
* .param it (the tune current I_T) and .param vcmc (the cmc level).
* Cells: gm, bias, tdac (from the run's netlist: extracted where drawn).
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
rref vdd iref 100meg
xbias iref iunit vfp vfn vbp vcp vcn vbn vcm vdd vss bias
* tune lines: I_T (.param it) into the tune references as the tdac draws them, MN1 (the vtn diode,
* 32u/24u, two fingers) and MP6 (the vtp diode, 12u/12u, two fingers); the bench sets I_T itself,
* so that Gm is read against I_T (the tdac's own I_T against the code: benches/model/tdac.sp).
* iitn is swept; fitp copies its current into the vtp diode.
iitn vdd itn dc {it}
vitn itn vtn 0
xrn vtn vtn vss vss sg13_hv_nmos w=32u l=24u ng=2
fitp vtp 0 vitn 1
xrp vtp vtp vdd vdd sg13_hv_pmos w=12u l=12u ng=2
* the tdac loads the bias cell's iunit output as in the filter (at code 32: its tune lines unused here;
* at code 0 its operating point, solved from nothing, failed at ss_cold)
xdac vdd vss vss vss vss vss iunit vtpd vtnd vdd vss tdac
vcmc cmc 0 dc {vcmc}
* input: differential vd (DC sweep and AC) about vcm, through 1 kohm a leg; the bench's resistors are
* noiseless, so that .noise refers the cell's own noise (with its bias and tdac) to its input
vd vdd0 0 dc 0 ac 1
evp ips vcm vdd0 0 0.5
evn ins vcm vdd0 0 -0.5
rip ips inp 1k noisy=0
rin ins inn 1k noisy=0
vddc vddc 0 {vdd}
xdut inp inn outp outn cmc vtp vtn vfp vfn vbp vcp vcn vddc vss gm
* outputs: ammeter, 0.6 pF, the next gm's input gate, 1 kohm (noiseless) to vdd/2 through the AC
* test sources vhp/vhn (output conductance)
vhold vhold 0 {vdd/2}
vsp outp np 0
vsn outn nn 0
cnp np 0 0.6p
cnn nn 0 0.6p
rlp np hp 1k noisy=0
rln nn hn 1k noisy=0
vhp hp vhold dc 0 ac 0
vhn hn vhold dc 0 ac 0
xnext np nn onp onn cmc vtp vtn vfp vfn vbp vcp vcn vdd vss gm
vonp onp vhold 0
vonn onn vhold 0
.options method=gear reltol=1e-4
* the first point of a DC sweep gets the DC-sweep iteration limit (itl2, 50): at ss_cold the first
* point of the cmc sweep (0.4 V) then failed every stepping that a lone operating point passes
.options itl2=200
