* model cell: one gm cell at one tune current (cell fixture benches/model/cell.inc, .param it), for
* the model's parameters. Lines "modelcell: NAME VALUE" on the log, files in the run folder:
*   cmc    the cmc level that zeroes the outputs' CM current (what the cmfb does in the filter);
*          every later analysis runs at it
*   id0    the differential output current at vd = 0 (the nominal cell: zero but for rounding)
*   gm_ac.txt  the loaded Gm(f) = (i(vsn) - i(vsp))/2 / v(inp,inn) and the output's swing
*          v(outp,outn)/v(inp,inn) on the 1 kohm loads, 10 kHz to 50 MHz, 20 points a decade
*   yout_ac.txt  the differential output admittance (i(vsn) - i(vsp))/2 / v(outp,outn) with the
*          input at rest (test sources at the outputs), same points: the model takes Gm at shorted
*          outputs, loaded Gm less the output admittance times the swing (the nodes' own
*          capacitance, the cells' outputs with it, is in the impedance matrix)
*   rout   differential output resistance (the real part of 1/yout at 10 kHz)
*   gm_dc.txt  the DC transfer: differential output current and v(inp,inn), vd -0.3 to 0.3 V
*   noise.txt  input-referred noise density of the cell with its bias, 100 Hz to 20 MHz
* The model's command appends the sensitivity runs (one threshold or current-factor step a device).
.control
* ---- CM balance
dc vcmc 0.4 1.4 0.002
let icm = i(vsp) + i(vsn)
meas dc cmc_bal when icm=0
echo "modelcell: cmc $&cmc_bal"
alter vcmc dc = cmc_bal
destroy $curplot
* ---- operating point
op
let id0 = (i(vsn) - i(vsp))/2
echo "modelcell: id0 $&id0"
destroy $curplot
* ---- Gm(f)
ac dec 20 10k 50meg
let gmf = (i(vsn) - i(vsp))/2/(v(inp) - v(inn))
let swing = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata gm_ac.txt gmf swing
destroy $curplot
* ---- output resistance
alter @vd[acmag] = 0
alter @vhp[acmag] = 0.5
alter @vhn[acmag] = 0.5
alter @vhn[acphase] = 180
ac dec 20 10k 50meg
let yod = ((i(vsn) - i(vsp))/2)/(v(outp) - v(outn))
wrdata yout_ac.txt yod
let rod = real(1/yod[0])
echo "modelcell: rout $&rod"
destroy $curplot
alter @vhp[acmag] = 0
alter @vhn[acmag] = 0
alter @vd[acmag] = 1
* ---- DC transfer
dc vd -0.3 0.3 0.005
let idd = (i(vsn) - i(vsp))/2
let vdg = v(inp) - v(inn)
wrdata gm_dc.txt idd vdg
destroy $curplot
* ---- noise, referred to the input
noise v(np,nn) vd dec 10 100 20meg
setplot noise1
wrdata noise.txt inoise_spectrum
destroy noise1
destroy noise2
.endc
