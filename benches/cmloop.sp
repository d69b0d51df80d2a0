* cmloop: loop gain of each of the five CM feedback loops, by Middlebrook's double injection at
* the break between the cmfb's ctl (cmoK, the driver) and the gm cells' cmc (cmiK, the load): a
* voltage run (Tv = -v(driver)/v(load side)) and a current run (Ti = i(into driver)/i(into load)),
* combined as T = (Tv Ti - 1)/(Tv + Ti + 2), so the loading of both sides is kept.
* The loops are opened only here, in the bench's wrapper of lpf5; every other bench uses snelltune.
* Loops: 1 lp1 n, 2 bq_hq n1, 3 bq_hq n2, 4 bq_lq n1, 5 bq_lq n2 (the output with its load).
* At the best code (benches/bestcode.inc); each T is appended to cmloop.txt and the post script
* benches/cmloop.py prints pm_deg for every loop. Where the variable cmloop_edges is set (the deck
* benches/cmloop_edges.sp, outside CI: make cmloop-edges) the loops again at codes 0 and 63, and
* pm_edge_deg, the worst loop at each. Each loop takes two AC runs and each AC run an operating
* point of the whole filter (about 20 s at tt, 80 s at ss_cold, codes 56 to 63): the edges would
* triple the bench, and the row cmfb_pm is stated at the best code.
.include spice/lp1.spice
.include spice/bq_hq.spice
.include spice/bq_lq.spice
.include spice/lpf5.spice
.subckt cmbreak inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd vss
xf inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm o1 o2 o3 o4 o5 i1 i2 i3 i4 i5 vdd vss lpf5
vi1 m1 o1 dc 0 ac 0
vm1 m1 i1 dc 0
ii1 0 m1 dc 0 ac 0
vi2 m2 o2 dc 0 ac 0
vm2 m2 i2 dc 0
ii2 0 m2 dc 0 ac 0
vi3 m3 o3 dc 0 ac 0
vm3 m3 i3 dc 0
ii3 0 m3 dc 0 ac 0
vi4 m4 o4 dc 0 ac 0
vm4 m4 i4 dc 0
ii4 0 m4 dc 0 ac 0
vi5 m5 o5 dc 0 ac 0
vm5 m5 i5 dc 0
ii5 0 m5 dc 0 ac 0
.ends cmbreak
xdut inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd 0 cmbreak
.include benches/fixture.inc
.include benches/bestcode.inc
.control
set appendwrite
* only the vectors that the loop gains read (added to the search's list)
save v(xdut.o1) v(xdut.m1) i(v.xdut.vi1) i(v.xdut.vm1) v(xdut.o2) v(xdut.m2) i(v.xdut.vi2) i(v.xdut.vm2)
save v(xdut.o3) v(xdut.m3) i(v.xdut.vi3) i(v.xdut.vm3) v(xdut.o4) v(xdut.m4) i(v.xdut.vi4) i(v.xdut.vm4)
save v(xdut.o5) v(xdut.m5) i(v.xdut.vi5) i(v.xdut.vm5)
alter vin acmag = 0
setplot const
let pass = 0
let npass = 1
if $?cmloop_edges
  let npass = 3
end
while pass < npass
  if pass = 1
    alter vb5 dc = 0
    alter vb4 dc = 0
    alter vb3 dc = 0
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  if pass = 2
    alter vb5 dc = $&vsup
    alter vb4 dc = $&vsup
    alter vb3 dc = $&vsup
    alter vb2 dc = $&vsup
    alter vb1 dc = $&vsup
    alter vb0 dc = $&vsup
  end
  foreach k 1 2 3 4 5
    alter v.xdut.vi$k acmag = 1
    ac dec 20 1 1g
    let tv = -v(xdut.o$k)/v(xdut.m$k)
    set pv = $curplot
    * the AC run's operating point plot (keepopinfo, benches/bestcode.inc) is not read here
    setplot previous
    destroy $curplot
    setplot $pv
    alter v.xdut.vi$k acmag = 0
    alter i.xdut.ii$k acmag = 1
    ac dec 20 1 1g
    set pc = $curplot
    setplot previous
    destroy $curplot
    setplot $pc
    let ti = i(v.xdut.vi$k)/i(v.xdut.vm$k)
    let tloop = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
    alter i.xdut.ii$k acmag = 0
    wrdata cmloop.txt tloop
    echo "loop: pass $&pass loop $k"
    destroy $curplot
    destroy $pv
  end
  let const.pass = const.pass + 1
end
.endc
.end
