* bestcode: the search for the best code (include benches/fixture.inc first).
* Codes 0 and 63, then a bracket search on the AC -3 dB point (fc rises with the code) down to the
* two neighbouring codes around 2.0 MHz, and the nearer of them. Each probe inside the bracket is the
* code that linear interpolation of fc between the bracket's ends puts at 2.0 MHz (kept strictly
* inside), for at most four probes, then the midpoint (bisection); a bench that sets the variable
* bestcode_bisect first (the tune bench, whose CM check follows the probes) bisects from the start.
* The bracket and so the code found are the same either way while fc rises with the code.
* At each code it probes it prints a "probe:" line with fc and the largest CM error
* of the five integrator nodes against vcm, and it writes ac_code0.txt, ac_code63.txt and ac_best.txt
* (v(outp,outn)). It ends with the pins at the best code, held in const.code, and a "probe: best" line.
* One operating point a probe: the AC run keeps its own (keepopinfo, the plot before the AC plot),
* from which the CM errors are read. The AC plots of the two codes around the target are kept, so
* that the best code's record and its "stage 3" probe line come from its own probe, not a rerun.
.options keepopinfo
.control
save v(outp) v(outn) v(vcm) v(xdut.xf.a1p) v(xdut.xf.a1n) v(xdut.xf.xs2.n1p) v(xdut.xf.xs2.n1n) v(xdut.xf.a2p) v(xdut.xf.a2n) v(xdut.xf.xs3.n1p) v(xdut.xf.xs3.n1n)
setplot const
let vsup = @vdd[dc]
let target = 2.0e6
let stage = 0
let lo = 0
let hi = 63
let code = 0
let fclo = 0
let fchi = 0
let fcnow = 0
let cmw = 0
* the kept probes around the target: their codes and CM errors (plots $plo and $phi)
let cplo = -1
let cphi = -1
let cmlo = 0
let cmhi = 0
* interpolated probes left before bisection
let ninterp = 4
if $?bestcode_bisect
  let ninterp = 0
end
while stage < 4
  * the code's bits onto the pins
  let pins_code = const.code
.include benches/codepins.inc
  if const.stage < 3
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
    if const.stage = 0
      wrdata ac_code0.txt v(outp)-v(outn)
      let const.fclo = fcm
      set plo = $pac
      let const.cplo = const.code
      let const.cmlo = const.cmw
      let const.code = 63
      let const.stage = 1
    else
      if const.stage = 1
        wrdata ac_code63.txt v(outp)-v(outn)
        let const.fchi = fcm
        set phi = $pac
        let const.cphi = const.code
        let const.cmhi = const.cmw
        let const.stage = 2
        if const.fclo >= const.target
          let const.hi = 0
          let const.lo = 0
        end
        if const.fchi < const.target
          let const.lo = 63
          let const.hi = 63
        end
      else
        if fcm >= const.target
          let const.hi = const.code
          let const.fchi = fcm
          destroy $phi
          set phi = $pac
          let const.cphi = const.code
          let const.cmhi = const.cmw
        else
          let const.lo = const.code
          let const.fclo = fcm
          destroy $plo
          set plo = $pac
          let const.cplo = const.code
          let const.cmlo = const.cmw
        end
      end
    end
  else
    * stage 3: the best code is one of the two kept probes
    setplot const
    if const.code = const.cphi
      setplot $phi
      let const.fcnow = const.fchi
      let const.cmw = const.cmhi
    else
      if const.code = const.cplo
        setplot $plo
        let const.fcnow = const.fclo
        let const.cmw = const.cmlo
      else
        echo "Error: bestcode: code $&code is neither kept probe ($&cplo, $&cphi)"
      end
    end
    wrdata ac_best.txt v(outp)-v(outn)
    echo "probe: code $&code fc $&fcnow cm_err_mv $&cmw stage $&stage"
    destroy $plo
    destroy $phi
    let const.stage = 4
  end
  setplot const
  if const.stage = 2
    if const.hi - const.lo > 1
      let const.code = floor((const.lo + const.hi)/2)
      if const.ninterp > 0
        if const.fchi > const.fclo
          let xi = const.lo + (const.target - const.fclo)/(const.fchi - const.fclo)*(const.hi - const.lo)
          let const.code = floor(xi + 0.5)
          if const.code < const.lo + 1
            let const.code = const.lo + 1
          end
          if const.code > const.hi - 1
            let const.code = const.hi - 1
          end
          let const.ninterp = const.ninterp - 1
        end
      end
    else
      * nearest of the two neighbours around the target
      let const.code = const.hi
      if const.target - const.fclo < const.fchi - const.target
        let const.code = const.lo
      end
      if const.lo = const.hi
        let const.code = const.lo
      end
      let const.stage = 3
    end
  end
end
echo "probe: best $&code"
setplot const
.endc
