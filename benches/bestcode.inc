* bestcode: the search for the best code (include benches/fixture.inc first).
* The best code is the nearer to 2.0 MHz of the two neighbouring codes around it, by the AC -3 dB
* point (fc rises with the code); code 0 where fc(0) >= 2.0 MHz, 63 where fc(63) < 2.0 MHz.
* The bracket: lo, the highest code probed with fc below the target, and hi, the lowest probed at
* or above it. The first probe is code 32, the middle of the range; a bench that sets the variable
* bestcode_ends first (the tune bench, which reads the range's ends) probes codes 0 and 63 first.
* Each next code is where the secant through the last two probes (through one probe: a slope of
* 2.5 % of its fc a code, fc's slope at mid-range, tt: 2.6 %) puts 2.0 MHz, rounded and kept
* strictly inside the bracket, so every probe is a new code and the bracket shrinks; after six
* secant probes, bisection. Each probe costs one operating point (about 20 s on the extracted
* filter), so the search takes two to five probes, where a bisection from 0 and 63 took eight.
* At each code it probes it prints a "probe:" line with fc and the largest CM error
* of the five integrator nodes against vcm, and it writes ac_code0.txt and ac_code63.txt where it
* probes codes 0 and 63, and ac_best.txt (v(outp,outn)). It ends with the pins at the best code,
* held in const.code, and a "probe: best" line.
* One operating point a probe: the AC run keeps its own (keepopinfo, the plot before the AC plot),
* from which the CM errors are read. The AC plots of the bracket's two ends are kept, so that the
* best code's record and its "stage 3" probe line come from its own probe, not a rerun.
* Stages on the probe lines: 0 code 0 and 1 code 63 (bestcode_ends), 2 the search, 3 the best.
.options keepopinfo
.control
save v(outp) v(outn) v(vcm) v(xdut.xf.a1p) v(xdut.xf.a1n) v(xdut.xf.xs2.n1p) v(xdut.xf.xs2.n1n) v(xdut.xf.a2p) v(xdut.xf.a2n) v(xdut.xf.xs3.n1p) v(xdut.xf.xs3.n1n)
setplot const
let vsup = @vdd[dc]
let target = 2.0e6
let stage = 2
let code = 32
if $?bestcode_ends
  let stage = 0
  let code = 0
end
* the bracket (lo = -1, hi = 64: no probe on that side yet), its fc and CM errors (plots $plo, $phi)
let lo = -1
let hi = 64
let fclo = 0
let fchi = 0
let cmlo = 0
let cmhi = 0
* the last two probes, for the secant
let nprobe = 0
let cprev = 0
let fprev = 0
let ccur = 0
let fcur = 0
let nsec = 6
let fcnow = 0
let cmw = 0
let done = 0
while done = 0
  * the code's bits onto the pins
  let pins_code = const.code
.include benches/codepins.inc
  ac dec 50 10k 31.6meg
  set pac = $curplot
  * the AC run's operating point: every integrator node's CM against vcm
  setplot previous
  let e1 = abs((v(xdut.xf.a1p)+v(xdut.xf.a1n))/2 - v(vcm))
  let e2 = abs((v(xdut.xf.xs2.n1p)+v(xdut.xf.xs2.n1n))/2 - v(vcm))
  let e3 = abs((v(xdut.xf.a2p)+v(xdut.xf.a2n))/2 - v(vcm))
  let e4 = abs((v(xdut.xf.xs3.n1p)+v(xdut.xf.xs3.n1n))/2 - v(vcm))
  let e5 = abs((v(outp)+v(outn))/2 - v(vcm))
  let cmw = max(max(max(e1, e2), max(e3, e4)), e5)
  let const.cmw = cmw*1000
  destroy $curplot
  setplot $pac
  let hm = db(v(outp)-v(outn))
  let lvl = hm[0] - 3.0103
  meas ac fcm when hm=lvl fall=1
  let const.fcnow = fcm
  echo "probe: code $&code fc $&fcnow cm_err_mv $&cmw stage $&stage"
  if const.code = 0
    wrdata ac_code0.txt v(outp)-v(outn)
  end
  if const.code = 63
    wrdata ac_code63.txt v(outp)-v(outn)
  end
  * the probe onto its side of the bracket; a plot no longer at an end is dropped
  setplot const
  let keep = 0
  if fcnow >= target
    if code < hi
      if hi < 64
        destroy $phi
      end
      set phi = $pac
      let hi = code
      let fchi = fcnow
      let cmhi = cmw
      let keep = 1
    end
  else
    if code > lo
      if lo > -1
        destroy $plo
      end
      set plo = $pac
      let lo = code
      let fclo = fcnow
      let cmlo = cmw
      let keep = 1
    end
  end
  if keep = 0
    destroy $pac
  end
  let cprev = ccur
  let fprev = fcur
  let ccur = code
  let fcur = fcnow
  let nprobe = nprobe + 1
  * the next code, or the end of the search
  if stage = 0
    let code = 63
    let stage = 1
  else
    let stage = 2
    if hi = 0
      let done = 1
    end
    if lo = 63
      let done = 1
    end
    if hi - lo = 1
      let done = 1
    end
    if done = 0
      let nlo = lo + 1
      let nhi = hi - 1
      if nlo < 0
        let nlo = 0
      end
      if nhi > 63
        let nhi = 63
      end
      if nsec > 0
        let slope = fcur*0.025
        if nprobe > 1
          let sl2 = (fcur - fprev)/(ccur - cprev)
          if sl2 > 0
            let slope = sl2
          end
        end
        let xi = ccur + (target - fcur)/slope
        let code = floor(xi + 0.5)
        let nsec = nsec - 1
      else
        let code = floor((nlo + nhi)/2)
      end
      if code < nlo
        let code = nlo
      end
      if code > nhi
        let code = nhi
      end
    end
  end
end
* the best code: the nearer end of the bracket, from its kept probe
if hi = 0
  let code = 0
else
  if lo = 63
    let code = 63
  else
    let code = hi
    if target - fclo < fchi - target
      let code = lo
    end
  end
end
if code = hi
  setplot $phi
  let const.fcnow = const.fchi
  let const.cmw = const.cmhi
else
  setplot $plo
  let const.fcnow = const.fclo
  let const.cmw = const.cmlo
end
wrdata ac_best.txt v(outp)-v(outn)
setplot const
echo "probe: code $&code fc $&fcnow cm_err_mv $&cmw stage 3"
if hi < 64
  destroy $phi
end
if lo > -1
  destroy $plo
end
let pins_code = code
.include benches/codepins.inc
echo "probe: best $&code"
.endc
