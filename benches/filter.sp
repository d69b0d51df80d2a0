* filter: the whole filter in transient at the best code: two equal tones, 200 kHz and 6 MHz,
* 50 mV peak differential each, through the 1 kohm source; 3 us to settle, then 1 period of
* 200 kHz (30 of 6 MHz) of record, coherent for both tones and their products. The post script
* benches/filter.py gives pass_gain_db (the 200 kHz tone's gain, its phase checked against the
* Butterworth's -18.6 deg) and sel_db (the 200 kHz tone's output over the 6 MHz tone's).
* 3 us is some eleven times the slowest section's decay (about 0.26 us): what is left of the start
* is below 1e-5 of either tone. Earlier, 15 us and 5 us to settle read the same to 3e-8 dB
* (pass_gain_db) and 3e-7 dB (sel_db) at tt, code 27, and ss_cold, code 37 (extracted, the first
* cell).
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
alter @vin[sin] = [ 0 0.05 200k ]
alter @vin2[sin] = [ 0 0.05 6meg ]
tran 2n 8u 0 4n
wrdata filter_tran.txt v(outp)-v(outn) v(inp)-v(inn)
.endc
.end
