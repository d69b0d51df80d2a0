bq_hq_ac: the high-Q biquad alone - f0 and Q at its best code
* Cell bench of bq_hq. Cells: bq_hq, bias, tdac (and gm, cmfb in the load). Outside world only: the
* supply, the 10 uA reference through 100 Mohm, the code pins through 1 kohm from static levels, the
* input through a 1 kohm differential source (500 ohm a leg) at vdd/2. The load is the section
* that follows bq_hq in the filter (spice/lpf5.spice): bq_lq, its CM loops closed, 2 pF a side on
* its outputs. The CM loops of bq_hq are closed too (cmo1 to cmi1, cmo2 to cmi2).
* H = v(outp,outn)/v(inp,inn). f0 is where the phase of H is 90 degrees behind its value at 1 kHz,
* Q = |H(f0)|/|H(1 kHz)| (both exact for a second-order low-pass). The best code is the one whose
* f0 lies nearest 2.0 MHz: codes 0 and 63, then the code where the secant through the last two
* probes puts 2.0 MHz, kept strictly inside the bracket (six at most, then bisection; f0 rises
* with the code; each probe costs an operating point of two sections). Each probe
* prints a "probe:" line; the figures are code_best, f0_mhz and q at the best code, and f0 at
* codes 0 and 63. The section is read by its ports only, so the bench runs on the extracted netlist.
.include spice/bq_lq.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 100meg
xbias iref iunit vfp vfn vbp vcp vcn vbn vcm vdd 0 bias
xdac d5 d4 d3 d2 d1 d0 iunit vtp vtn vdd 0 tdac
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
vin vin 0 dc 0 ac 1
ep sp icm vin 0 0.5
en sn icm vin 0 -0.5
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn c1 c1 c2 c2 vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd 0 bq_hq
xnext outp outn op2 on2 c3 c3 c4 c4 vtp vtn vfp vfn vbp vcp vcn vbn vcm vdd 0 bq_lq
cl1 op2 0 2p
cl2 on2 0 2p
.options method=gear reltol=1e-4
* operating points as in the filter benches (benches/fixture.inc says why): the default solver, no
* first plain Newton step, no transient fallback
.control
optran 0 1 1 0 1u 0
save v(inp) v(inn) v(outp) v(outn)
setplot const
let vsup = @vdd[dc]
let target = 2.0e6
let lo = 0
let hi = 63
let code = 0
let n = 0
let done = 0
let fnow = 0
let qnow = 0
let flo = 0
let fhi = 0
let qlo = 0
let qhi = 0
let f0_code0 = 0
let f0_code63 = 0
let best = 0
let f0_best = 0
let q_best = 0
let cprev = 0
let fprev = 0
let code_now = 0
let sl = 0
let nsec = 6
while done = 0
  * the code's bits onto the pins (benches/codepins.inc)
  let pins_code = code
.include benches/codepins.inc
  ac dec 200 1k 20meg
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  let ph = 180/pi*cph(h)
  let phr = ph - ph[0]
  let mh = mag(h)
  let mr = mh/mh[0]
  meas ac fx when phr=-90 cross=1
  meas ac qx find mr at=fx
  let const.fnow = fx
  let const.qnow = qx
  destroy $curplot
  setplot const
  let code_now = code
  echo "probe: code $&code f0 $&fnow q $&qnow"
  if n = 0
    let f0_code0 = fnow
    let flo = fnow
    let qlo = qnow
    let code = 63
  else
    if n = 1
      let f0_code63 = fnow
      let fhi = fnow
      let qhi = qnow
      if f0_code0 >= target
        let hi = 0
        let done = 1
      end
      if f0_code63 < target
        let lo = 63
        let done = 1
      end
    else
      if fnow >= target
        let hi = code
        let fhi = fnow
        let qhi = qnow
      else
        let lo = code
        let flo = fnow
        let qlo = qnow
      end
    end
    if done = 0
      if hi - lo > 1
        let code = floor((lo + hi)/2)
        if nsec > 0
          * the secant through the last two probes, kept strictly inside the bracket
          let sl = (fnow - fprev)/(code_now - cprev)
          if sl > 0
            let code = floor(code_now + (target - fnow)/sl + 0.5)
          end
          let nsec = nsec - 1
          if code < lo + 1
            let code = lo + 1
          end
          if code > hi - 1
            let code = hi - 1
          end
        end
      else
        let done = 1
      end
    end
  end
  let cprev = code_now
  let fprev = fnow
  let n = n + 1
end
* the nearer of the two codes around the target (or the end of the range that it lies beyond)
let best = hi
let f0_best = fhi
let q_best = qhi
if target - flo < fhi - target
  let best = lo
  let f0_best = flo
  let q_best = qlo
end
if f0_code0 >= target
  let best = 0
  let f0_best = f0_code0
  let q_best = qlo
end
if f0_code63 < target
  let best = 63
  let f0_best = f0_code63
  let q_best = qhi
end
let f0_mhz = f0_best/1e6
let f0_code0_mhz = f0_code0/1e6
let f0_code63_mhz = f0_code63/1e6
echo "code_best = $&best"
echo "f0_mhz = $&f0_mhz"
echo "q = $&q_best"
echo "f0_code0_mhz = $&f0_code0_mhz"
echo "f0_code63_mhz = $&f0_code63_mhz"
.endc
.end
