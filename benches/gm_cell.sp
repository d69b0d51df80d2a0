gm_cell: one transconductor at its best code - Gm, Gm*r_out, phase at 2 MHz, HD3, operating point
* Cell bench. Cells: gm, bias, tdac. Outside world only: the supply, the 10 uA reference through
* 100 Mohm, the input through 1 kohm at vcm. Each output goes through an ammeter (0 V) onto a node
* with 0.6 pF and the gate of a next gm input; the node is held at vcm through 1 kohm, low against
* the cell's r_out, so the measured current is Gm*vd (output swing about 0.1*vd).
* The tune bus vtp/vtn comes from the tdac cell, fed with iunit by the bias cell; its code pins are
* static levels through 1 kohm (vb5..vb0), set by alter from the control block: the circuit is
* parsed once, and each analysis solves its own operating point from the new levels.
* cmc: set by a DC source (vcmc). The bench finds the cmc that zeroes the output CM current at each
* code it reports (what the cmfb will do) and prints it; outputs are held.
* The cell is read by its nets only (its supply through vddc, its pins), so that the bench runs on the
* extracted netlist too, whose devices are renumbered.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
rref vdd iref 100meg
* bias on its own supply source so that its current can be read
vddb vddb 0 {vdd}
xbias iref iunit vfp vfn vbp vcp vcn vbn vcm vddb vss bias
* tune DAC: I_T = code*0.5 uA; bit k of the code on pin dk
xdac d5 d4 d3 d2 d1 d0 iunit vtp vtn vdd vss tdac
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

vcmc cmc 0 dc 0.85

* input: 1 kohm source at vcm; 150 mV pk differential sine at 200 kHz for HD3 (transient only)
vip ips vcm dc 0 ac 0.5 sin(0 75m 200k)
vin ins vcm dc 0 ac -0.5 sin(0 -75m 200k)
rip ips inp 1k
rin ins inn 1k

* the cell under test on its own supply source, so that its supply current can be read
vddc vddc 0 {vdd}
xdut inp inn outp outn cmc vtp vtn vfp vfn vbp vcp vcn vddc vss gm

* output nodes: ammeter, 0.6 pF, next gm's input gate, 1 kohm to the bench's hold at VDD/2 (vhold, the
* low-impedance load; it keeps CM error currents out of the bias's vcm divider); AC test source in vhp/vhn
vhold vhold 0 {vdd/2}
vsp outp np 0
vsn outn nn 0
cnp np 0 0.6p
cnn nn 0 0.6p
rlp np hp 1k
rln nn hn 1k
vhp hp vhold dc 0 ac 0
vhn hn vhold dc 0 ac 0
xnext np nn onp onn cmc vtp vtn vfp vfn vbp vcp vcn vdd vss gm
vonp onp vhold 0
vonn onn vhold 0

.control
set gmtarget = 184e-6
* result vectors live in the const plot (each analysis plot is destroyed after use)
let vsup = @vdd[dc]
let gm_code0_us = 0
let gm_code63_us = 0
let code_best = 0
let cmc_v0 = 0
let cmc_v63 = 0
let cmc_vbest = 0
let gm_us = 0
let phase_2m_deg = 0
let rod = 0
let glo = 0
let ghi = 0
let g = 0
let sl = 0
let va = 0
let vb = 0
let cmc_c = 0

* ---------- best code: Gm(10 kHz) against 184 uS, the cell at k = 2 (Gm rises with the code) ----------
* Codes 0 and 63 (gm_code0_us, gm_code63_us), then where the secant through the last two probes
* puts the target, rounded and kept strictly inside the bracket (lo: Gm below the target, hi: at or
* above it) until lo and hi are neighbours; after six secant probes, bisection. Each probe is one
* operating point and one AC point. That Gm rises at every code is the tdac's row tdac_monotonic
* (I_T in the cell's tune devices, all 64 codes) with Gm rising with I_T (the model bench's Gm(I_T)
* sweep); a sweep of all 64 codes here took most of this bench.
let lo = 0
let hi = 63
let glo = 0
let ghi = 0
let cprev = 0
let gprev = 0
let ccur = 0
let gcur = 0
let nsec = 6
let c = 0
let np = 0
let done = 0
while done = 0
  let pins_code = c
.include benches/codepins.inc
  ac lin 1 10k 10k
  let g = real((i(vsn) - i(vsp))/2/(v(inp) - v(inn)))
  destroy
  echo "probe: code $&c gm $&g"
  let cprev = ccur
  let gprev = gcur
  let ccur = c
  let gcur = g
  let np = np + 1
  if np = 1
    let gm_code0_us = g*1e6
    let glo = g
    let c = 63
  else
    if np = 2
      let gm_code63_us = g*1e6
      let ghi = g
    else
      if g < $gmtarget
        let lo = c
        let glo = g
      else
        let hi = c
        let ghi = g
      end
    end
    if glo >= $gmtarget
      let hi = 0
      let done = 1
    end
    if ghi < $gmtarget
      let lo = 63
      let done = 1
    end
    if hi - lo <= 1
      let done = 1
    end
    if done = 0
      if nsec > 0
        let c = floor((lo + hi)/2)
        let sl = (gcur - gprev)/(ccur - cprev)
        if sl > 0
          let c = floor(ccur + ($gmtarget - gcur)/sl + 0.5)
        end
        let nsec = nsec - 1
      else
        let c = floor((lo + hi)/2)
      end
      if c < lo + 1
        let c = lo + 1
      end
      if c > hi - 1
        let c = hi - 1
      end
    end
  end
end
echo "gm_code0_us = $&gm_code0_us"
echo "gm_code63_us = $&gm_code63_us"
* the nearer of lo and hi
let code_best = hi
if hi = 0
  let code_best = 0
else
  if lo = 63
    let code_best = 63
  else
    if abs(glo - $gmtarget) < abs(ghi - $gmtarget)
      let code_best = lo
    end
  end
end
echo "code_best = $&code_best"

* ---------- CM balance: cmc that zeroes the output CM current, at codes 0, best, 63 ----------
let k = 0
while k < 3
  let cc = code_best
  if k = 0
    let cc = 0
  end
  if k = 1
    let cc = 63
  end
  let pins_code = cc
.include benches/codepins.inc
  * 20 mV steps over 0.4 to 1.4 V, then 2 mV steps over the 20 mV step that the coarse crossing
  * falls in and one step either side (the coarse interpolation can misplace a curved crossing by
  * part of a step: at ss_rc_bcs it put 0.8816 V into the step above the true one); points of the
  * same 2 mV grid as one fine sweep of the whole span, at a third of its points
  dc vcmc 0.4 1.4 0.02
  let icm = i(vsp) + i(vsn)
  meas dc cmc_c when icm=0
  let va = 0.4 + 0.02*floor((cmc_c - 0.4)/0.02) - 0.02
  let vb = va + 0.06
  destroy
  dc vcmc $&va $&vb 0.002
  let icm = i(vsp) + i(vsn)
  meas dc cmc_bal when icm=0
  if k = 0
    let cmc_v0 = cmc_bal
  end
  if k = 1
    let cmc_v63 = cmc_bal
  end
  if k = 2
    let cmc_vbest = cmc_bal
  end
  destroy
  let k = k + 1
end
echo "cmc_bal_code0_v = $&cmc_v0"
echo "cmc_bal_code63_v = $&cmc_v63"
echo "cmc_bal_best_v = $&cmc_vbest"

* ---------- operating point at the best code, cmc balanced ----------
let cc = code_best
let pins_code = cc
.include benches/codepins.inc
alter vcmc dc = cmc_vbest
op
let vout_cm = (v(outp) + v(outn))/2
let icm_err_ua = (i(vsp) + i(vsn))*1e6
echo "vout_cm = $&vout_cm"
echo "icm_err_ua = $&icm_err_ua"
* supply current of the cell under test (vddc feeds xdut alone)
let i_cell_ua = -i(vddc)*1e6
echo "i_cell_ua = $&i_cell_ua"
* supply current of bias (iref itself and iunit's 5 uA come through the bench and the tdac pin)
let i_bias_ua = -i(vddb)*1e6
echo "i_bias_ua = $&i_bias_ua"

* ---------- Gm and its phase at 2 MHz ----------
ac dec 20 10k 20meg
let gmc = (i(vsn) - i(vsp))/2/(v(inp) - v(inn))
let gmag = mag(gmc)*1e6
let gph = 180/pi*cph(gmc)
meas ac gm10k find gmag at=10k
meas ac ph_lf find gph at=10k
meas ac ph_2m find gph at=2meg
let gm_us = gm10k
let phase_2m_deg = ph_2m - ph_lf
echo "gm_us = $&gm_us"
echo "phase_2m_deg = $&phase_2m_deg"
destroy

* ---------- differential output resistance of one cell's output ----------
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vhp[acmag] = 0.5
alter @vhn[acmag] = 0.5
alter @vhn[acphase] = 180
ac lin 1 10k 10k
let rod = real((v(outp) - v(outn))/((i(vsn) - i(vsp))/2))
let gm_rout = gm_us*1e-6*rod
let rout_mohm = rod*1e-6
echo "rout_mohm = $&rout_mohm"
echo "gm_rout = $&gm_rout"
* integrator lead on a node with three gm outputs: 3/(Gm*r_out) rad
let phase_int3_2m_deg = phase_2m_deg + 180/pi*3/gm_rout
echo "phase_int3_2m_deg = $&phase_int3_2m_deg"
destroy

* ---------- HD3 at 150 mV pk differential, 200 kHz, from a transient ----------
* 5 us to settle (the cell's own poles are above 10 MHz and cmc is held), then 1 period
tran 5n 10u 0 5n
linearize i(vsp) i(vsn)
let id = i(vsn) - i(vsp)
let w0 = 2*pi*200e3
let tt = time
* the last period (5 us to 10 us): first and third harmonic by correlation
let sel = tt ge 5e-6
let s1 = mean(sel*id*sin(w0*tt))
let c1 = mean(sel*id*cos(w0*tt))
let s3 = mean(sel*id*sin(3*w0*tt))
let c3 = mean(sel*id*cos(3*w0*tt))
let hd3_dbc = 20*log10(sqrt(s3^2 + c3^2)/sqrt(s1^2 + c1^2))
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
