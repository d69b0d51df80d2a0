* power: supply power at the best code, averaged over 5 us of a transient (not from an
* operating point), from 5 us on, in steps of at most 50 ns (the supply and inputs are still); the 10 uA reference is fed from the same supply, so it is included.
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
save i(vdd)
tran 50n 10u 0 50n
meas tran iavg avg i(vdd) from=5u to=10u
let p_mw = -iavg*@vdd[dc]*1000
echo "p_mw = $&p_mw"
.endc
.end
