* model filter: the whole filter at the model's code, from the same outside world as the other
* benches (benches/fixture.inc: 1 kohm source, 2 pF a side at the outputs), as the snelltune IP
* with its five integrator node pairs brought out to pins (snelltune_probe, which the model's
* command writes from the SPICE levels and the run's netlist: the same circuit with ten more pins).
* The top file sets .csparam code and full (0: the impedance matrix alone; 1: the response and the
* noise alone, the matrix at that code having been run before). Writes, in the run folder:
*   zK.txt, K = 1..5: the five integrator nodes' differential voltages for a differential AC current
*     of 1 A into node pair K (izKp into its p side, izKn out of its n side; zero DC), 20 kHz to
*     20 MHz: column K of the nodes' impedance matrix (nodes a1, h1, a2, l1, out in that order)
*   ac_tr.txt: v(outp,outn) for vin (ac 1), 10 kHz to 31.6 MHz, 50 points a decade
*   noise_tr.txt: input-referred noise density, 10 kHz to 2 MHz, 20 points a decade, and on the
*     log "modelfilter: vn_in_total V" (integrated, the noise bench's figure at this code)
* The default solver throughout (.noise needs it too): on KLU the filter's operating point at
* code 32 found the matrix singular at tt and fell back to a transient one (model bench, schematic).
iz1p 0 a1p dc 0 ac 0
iz1n a1n 0 dc 0 ac 0
iz2p 0 h1p dc 0 ac 0
iz2n h1n 0 dc 0 ac 0
iz3p 0 a2p dc 0 ac 0
iz3n a2n 0 dc 0 ac 0
iz4p 0 l1p dc 0 ac 0
iz4n l1n 0 dc 0 ac 0
iz5p 0 outp dc 0 ac 0
iz5n outn 0 dc 0 ac 0
.control
setplot const
let vsup = @vdd[dc]
let pins_code = code
.include benches/codepins.inc
save v(outp) v(outn) v(a1p) v(a1n) v(h1p) v(h1n) v(a2p) v(a2n) v(l1p) v(l1n)
* ---- the filter's response
if full = 1
  ac dec 50 10k 31.6meg
  wrdata ac_tr.txt v(outp)-v(outn)
  destroy $curplot
end
* ---- the nodes' impedance matrix, one column a run
if full = 0
alter @vin[acmag] = 0
alter @iz1p[acmag] = 1
alter @iz1n[acmag] = 1
ac dec 10 20k 20meg
wrdata z1.txt v(a1p)-v(a1n) v(h1p)-v(h1n) v(a2p)-v(a2n) v(l1p)-v(l1n) v(outp)-v(outn)
destroy $curplot
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @iz2p[acmag] = 1
alter @iz2n[acmag] = 1
ac dec 10 20k 20meg
wrdata z2.txt v(a1p)-v(a1n) v(h1p)-v(h1n) v(a2p)-v(a2n) v(l1p)-v(l1n) v(outp)-v(outn)
destroy $curplot
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
alter @iz3p[acmag] = 1
alter @iz3n[acmag] = 1
ac dec 10 20k 20meg
wrdata z3.txt v(a1p)-v(a1n) v(h1p)-v(h1n) v(a2p)-v(a2n) v(l1p)-v(l1n) v(outp)-v(outn)
destroy $curplot
alter @iz3p[acmag] = 0
alter @iz3n[acmag] = 0
alter @iz4p[acmag] = 1
alter @iz4n[acmag] = 1
ac dec 10 20k 20meg
wrdata z4.txt v(a1p)-v(a1n) v(h1p)-v(h1n) v(a2p)-v(a2n) v(l1p)-v(l1n) v(outp)-v(outn)
destroy $curplot
alter @iz4p[acmag] = 0
alter @iz4n[acmag] = 0
alter @iz5p[acmag] = 1
alter @iz5n[acmag] = 1
ac dec 10 20k 20meg
wrdata z5.txt v(a1p)-v(a1n) v(h1p)-v(h1n) v(a2p)-v(a2n) v(l1p)-v(l1n) v(outp)-v(outn)
destroy $curplot
alter @iz5p[acmag] = 0
alter @iz5n[acmag] = 0
alter @vin[acmag] = 1
end
* ---- noise
if full = 1
  option sparse
  save all
  noise v(outp,outn) vin dec 20 10k 2meg
  setplot noise1
  wrdata noise_tr.txt inoise_spectrum
  setplot noise2
  let vn_in_total = inoise_total
  echo "modelfilter: vn_in_total $&vn_in_total"
end
.endc
