* model gm_it: Gm of one gm cell against its tune current I_T, 32 uA down to 0.25 uA in steps of
* 0.25 uA (cell fixture benches/model/cell.inc, cmc at .param vcmc). Two DC sweeps of I_T, at
* vd = +0.5 mV and -0.5 mV: Gm is the difference of the differential output current over the
* difference of v(inp,inn) (the cell's Gm at DC). The sweep stops at 0.25 uA: at I_T = 0 the tune
* references carry no current and the step there fell back to a transient operating point at
* ss_cold; code 0 (I_T under 1 nA) takes Gm extrapolated from 0.25 and 0.5 uA (snelltune/model.py).
* Writes gm_it.txt: I_T, Gm.
.control
alter vd dc = 0.5m
dc iitn 32u 0.25u -0.25u
let idp = (i(vsn) - i(vsp))/2
let vdp = v(inp) - v(inn)
alter vd dc = -0.5m
dc iitn 32u 0.25u -0.25u
let idn = (i(vsn) - i(vsp))/2
let vdn = v(inp) - v(inn)
let gmc = (dc1.idp - idn)/(dc1.vdp - vdn)
wrdata gm_it.txt gmc
.endc
.end
