* offset: input-referred offset of one mismatch sample at the fixed code (no trim): the
* differential output at the operating point over the DC gain (from an AC point at 10 kHz). One
* operating point: the AC run's own, kept by keepopinfo (the plot before the AC plot).
.include spice/lp1.spice
.include spice/bq_hq.spice
.include spice/bq_lq.spice
.include spice/lpf5.spice
.include spice/snelltune.spice
xdut inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd 0 snelltune
.include benches/fixture.inc
* KLU in place of the fixture's default solver, with its gmin stepping: at this one code and
* corner it reaches the same operating point (offset bench, tt, code 32, samples 1 to 3: vos_mv
* the same to five digits) in about three quarters of the time, and this bench runs 30 times.
* (Elsewhere KLU's stepping fails at some codes, benches/fixture.inc.)
.options klu
.options keepopinfo
.control
setplot const
let vsup = @vdd[dc]
let vod = 0
* The fixed code is the typical corner's best code (tune bench, tt, every cell extracted): 32 = 100000.
alter vb5 dc = $&vsup
ac lin 1 10k 10k
set pac = $curplot
setplot previous
let const.vod = v(outp)-v(outn)
destroy $curplot
setplot $pac
let g = mag(v(outp)-v(outn))
let vos_mv = 1000*vod/g
echo "vos_mv = $&vos_mv"
.endc
.end
