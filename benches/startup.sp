* startup: supply ramp 0 to vdd over 2 us (from 1 us to 3 us) at the best code; t_settle_us is
* the time from the ramp's end until every integrator node's CM stays within 50 mV of vcm
* (post script benches/startup.py, the latest node). The record runs 22 us past the ramp's end,
* beyond the row's 20 us, so that a node still outside the band at 20 us fails the row.
* The transient starts from power-off itself (uic: every node and capacitor at 0 V, with the supply
* at 0 V until 1 us), not from an operating point at zero supply: with every device off that point
* has floating nodes, and at ss_cold no stepping finds it ("singular matrix"), so ngspice fell back
* to a 60 us transient before the run (startup bench, ss_cold).
.include spice/lp1.spice
.include spice/bq_hq.spice
.include spice/bq_lq.spice
.include spice/lpf5.spice
.include spice/snelltune.spice
xdut inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd 0 snelltune
.include benches/fixture.inc
.include benches/bestcode.inc
.control
alter @vdd[pwl] = [ 0 0 1u 0 3u $&const.vsup 100u $&const.vsup ]
tran 10n 25u 0 20n uic
wrdata startup_tran.txt v(vcm) v(xdut.xf.a1p) v(xdut.xf.a1n) v(xdut.xf.xs2.n1p) v(xdut.xf.xs2.n1n) v(xdut.xf.a2p) v(xdut.xf.a2n) v(xdut.xf.xs3.n1p) v(xdut.xf.xs3.n1n) v(outp) v(outn)
.endc
.end
