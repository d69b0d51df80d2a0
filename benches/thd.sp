* thd: THD of v(outp,outn) for a 100 mV peak differential input at 200 kHz, at the best code
* After the search (benches/bestcode.inc), a transient of 3 us to settle and 1 period of record;
* the post script benches/thd.py takes a coherent FFT of the last period (harmonics 2 to 7): a
* coherent record of a noiseless steady state gives the same harmonics over 1 period as over 10
* (-52.953 dBc at tt over 2 periods, -52.954 over 10).
* 3 us is some eleven times the slowest section's decay (about 0.26 us): what is left of the
* start is below 1e-5 of the tone. Earlier, 15 us and 5 us to settle read the same to six digits
* (tt, code 27: -52.8933 dBc; ss_cold, code 37: -65.3720 dBc; extracted, the first cell).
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
save v(inp) v(inn)
alter @vin[sin] = [ 0 0.1 200k ]
tran 5n 8u 0 10n
wrdata thd_tran.txt v(outp)-v(outn) v(inp)-v(inn)
.endc
.end
