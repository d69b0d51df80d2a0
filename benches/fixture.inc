* fixture: the benches' common outside world of the IP.
* Supply {vdd} (a flat PWL, so that the start-up bench can alter it into a ramp); iref from 10 uA
* with 100 Mohm; code pins through 1 kohm from static levels (vb5..vb0, all low here); a 1 kohm
* differential source (500 ohm a leg) at the input CM vdd/2, driven by vin (ac 1, and a sine of zero
* amplitude that a deck alters) in series with vin2 (a second sine of zero amplitude); 2 pF a side on
* the outputs. The deck that includes this file instantiates the DUT as
*   xdut inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd 0 <snelltune, or a wrapper of lpf5 as xf>
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
iref vdd iref 10u
riref vdd iref 100meg
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
rb5 b5 d5 1k
rb4 b4 d4 1k
rb3 b3 d3 1k
rb2 b2 d2 1k
rb1 b1 d1 1k
rb0 b0 d0 1k
vicm icm 0 {vdd/2}
vin vin vin2 dc 0 ac 1 sin(0 0 200k)
vin2 vin2 0 dc 0 sin(0 0 6meg)
ep sp icm vin 0 0.5
en sn icm vin 0 -0.5
rsp sp inp 500
rsn sn inn 500
cl1 outp 0 2p
cl2 outn 0 2p
.options method=gear reltol=1e-4
* Operating points on the default solver: on KLU the k = 2 filter's matrix is singular ("check
* node ...#NOI") and both gmin steppings fail at some codes (the model's filter deck at tt, code 32;
* bq_hq_ac at tt, code 23, schematic). optran: no first plain Newton step (from the starting guess
* the default solver orders its matrix with a fill-in of 31,558 non-zeroes and an operating point
* took 8.8 s at ss_cold; from the first gmin step, with gmin on every diagonal, 3,840 and 2.4 s, the
* same solution), then gmin and source stepping. Where no stepping reaches it (every cell
* extracted, ss_cold, codes 56 to 63: "singular matrix" at a gm's CM source node), a transient
* operating point of 60 us in steps of at most 100 ns: the filter has no latch, its CM loops settle
* within 2 us of a supply ramp and its tune bus within 28 us of one (a supply-ramp run at ff_hot),
* and at ss_cold, code 63, windows of 30 and 60 us give the same cutoff to seven digits (3.821701
* MHz). The log says "Transient op finished" where it was used; ngspice's own default window (10 us)
* leaves the tune bus unsettled and is not used.
.control
optran 0 1 1 100n 60u 0
.endc
