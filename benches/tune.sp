* tune: best code by the search on the AC -3 dB point, the tuning range, stopband and passband shape
* The fixture and the search are benches/bestcode.inc. At every code that the search probes, each
* integrator node's CM is checked against vcm (100 mV); the post script benches/tune.py fails the
* bench where a probe inside the range misses it, prints cm_ok_code0 and cm_ok_code63 for codes 0
* and 63, and the figures.
.include spice/lp1.spice
.include spice/bq_hq.spice
.include spice/bq_lq.spice
.include spice/lpf5.spice
.include spice/snelltune.spice
xdut inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd 0 snelltune
.include benches/fixture.inc
* the search probes codes 0 and 63 first: the range's ends and their CM checks
.control
set bestcode_ends
.endc
.include benches/bestcode.inc
.end
