* noise: input-referred noise integrated from 10 kHz to 2 MHz at the best code, referred to vin,
* whose differential gain to the source is 1. The code search and .noise on the default solver, whose
* operating points benches/fixture.inc starts at the first gmin step.
* Run in two stages by benches/staged.py (the search, then this block from the best code's
* operating point as nodesets); the deck itself is whole and runs as it stands too.
.include spice/lp1.spice
.include spice/bq_hq.spice
.include spice/bq_lq.spice
.include spice/lpf5.spice
.include spice/snelltune.spice
xdut inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd 0 snelltune
.include benches/fixture.inc
.include benches/bestcode.inc
.control
save all
noise v(outp,outn) vin dec 20 10k 2meg
* the integrated noise is the last plot of the run (before it: the spectrum and, with keepopinfo
* from benches/bestcode.inc, the operating point)
let vn_in_mv = inoise_total*1000
echo "vn_in_mv = $&vn_in_mv"
.endc
.end
