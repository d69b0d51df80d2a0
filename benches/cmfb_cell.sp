* cmfb cell bench: CM loop gain of the cmfb with a stand-in of its filter node load
*
* The cmfb drives the stand-in of one integrator node pair (vp, vn). Per node side, ntrim gm
* cells' fixed CM paths as the gm draws them: the CM source (sg13_hv_pmos 32u/6u ng=4 on vbp, about
* 10 uA) under its cascode (40u/1u ng=8 on vcp), and the trim (sg13_hv_nmos 4u/2u ng=2, gate on
* ctl) under its cascode (40u/1u ng=8 on vcn) with the fixed sink (4.2u/12u on vfn, about 4 uA)
* in the trim's drain node; the node's CM capacitance cnode and a resistor rnode to mid-supply for
* the node's CM resistance (the gm outputs' r_out; 1e12 = the stand-in's own cascodes only). Each
* filter node carries the C_C of the cells it drives (into their CM paths' cascode sources, low
* impedance): about 2.5 to 6 pF a side of CM capacitance. The loop is broken on the ctl ->
* trim-gate wire only, with Middlebrook's double injection (a voltage run and a current run,
* loading kept on both sides). Bias comes from the bias cell (vbn, vcm, vfn, and the gm's source
* and cascode gates). It cannot see two nodes' coupling through C_C (the filter's cmloop bench
* judges that).
*
* Prints: cm_err_mv (closed-loop node CM - vcm), i_cell_ua (cmfb supply current), pm_deg,
* f_unity_mhz and dc_gain_db (worst over ntrim 1..3, cnode 2.45p/5.9p, rnode 1M/100M/1e12; the
* stand-in's own devices add 30 to 90 fF a node, so the node totals are 2.5 pF and 6 pF),
* the DDA's open-loop CM range and rail currents, and the recovery time from a node pair at
* either rail.
.param ntrim=3 cnode=2.45p rnode=1e12 vic=0
.csparam vdd={vdd}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
* ammeter of the cell's supply
vddc vdd vddcell 0

* bias: the bias cell, fed from 10 uA with 100 Mohm (vcm, vbn, and the gm's source and cascode
* gates vbp, vcp, vcn); its iunit ends in a diode of the tdac's input size
iref vdd iref 10u
riref vdd iref 100meg
xbias iref iunit vfp vfn vbp vcp vcn vbn vcm vdd 0 bias
xdunit iunit iunit vdd vdd sg13_hv_pmos w=20u l=8u ng=10 m=1

* the cell
xdut vp vn vcm ctlp vbn vddcell 0 cmfb

* loop break on the ctl -> trim-gate wire: vinj (voltage run) and iinj (current run)
vinj m ctlp dc 0 ac 1
vmeas m ctlq dc 0
iinj 0 m dc 0 ac 0
* ctl wiring to three gm cells: about 400 um of metal at 0.1 fF/um, estimate
xcw ctlq 0 cparasitic C=40f

* node stand-in, side p: the gm's CM source MCS and cascode MCC, trim MTR, its cascode MTC and
* the fixed sink MFS, m = ntrim cells (bench-only devices: m is fine here)
xpsp sp vbp vdd vdd sg13_hv_pmos w=32u l=6u ng=4 m={ntrim}
xpcp vp vcp sp vdd sg13_hv_pmos w=40u l=1u ng=8 m={ntrim}
xncp vp vcn dp 0 sg13_hv_nmos w=40u l=1u ng=8 m={ntrim}
xntp dp ctlq 0 0 sg13_hv_nmos w=4u l=2u ng=2 m={ntrim}
xnfp dp vfn 0 0 sg13_hv_nmos w=4.2u l=12u ng=1 m={ntrim}
cnp vp 0 {cnode}
rnp vp vrn {rnode}
* node stand-in, side n
xpsn sn vbp vdd vdd sg13_hv_pmos w=32u l=6u ng=4 m={ntrim}
xpcn vn vcp sn vdd sg13_hv_pmos w=40u l=1u ng=8 m={ntrim}
xncn vn vcn dn 0 sg13_hv_nmos w=40u l=1u ng=8 m={ntrim}
xntn dn ctlq 0 0 sg13_hv_nmos w=4u l=2u ng=2 m={ntrim}
xnfn dn vfn 0 0 sg13_hv_nmos w=4.2u l=12u ng=1 m={ntrim}
cnn vn 0 {cnode}
rnn vn vrn {rnode}
vrn vrn 0 {vdd/2}
.ic v(vp)={vic} v(vn)={vic}

* open-loop copy for the DDA's CM transfer: both inputs on vsw, ctl on three trims of the gm's
* size whose cascoded drains sit at mid-supply (ammeter vtro; no fixed sink, so that vtro reads
* the trims' current alone)
vsw vsw 0 {vdd/2}
xol vsw vsw vcm ctlo vbn vdd 0 cmfb
xolt dco ctlo 0 0 sg13_hv_nmos w=4u l=2u ng=2 m=3
xolc dvo vcn dco 0 sg13_hv_nmos w=40u l=1u ng=8 m=3
vtro dvo 0 {vdd/2}

.control
* ---- closed-loop operating point (ntrim 3, rnode 1e12) ----
op
let cm_err_mv = 1000*((v(vp)+v(vn))/2 - v(vcm))
let i_cell_ua = 1e6*i(vddc)
let v_ctl = v(ctlp)
let i_trim_ua = 1e6*@n.xntp.nsg13_hv_nmos[ids]/3
let vds_trim = v(dp)
* the cell is probed by its nets only: this bench also runs on the extracted layout
* (signoff/cmfb.toml), whose devices are renumbered
let vsd_tail = v(vddcell) - v(xdut.ta)
echo "cm_err_mv = $&cm_err_mv"
echo "i_cell_ua = $&i_cell_ua"
echo "v_ctl = $&v_ctl"
echo "i_trim_ua = $&i_trim_ua"
echo "vds_trim = $&vds_trim"
echo "vsd_tail = $&vsd_tail"
destroy all

* ---- DDA open-loop CM transfer, 0 .. vdd ----
* cm_lin_lo_v .. cm_lin_hi_v: where the DDA's CM gain is at least half its value at vcm (the
* pairs' differential range about vcm); outside it the output saturates with the pull-back sign
* as long as the slope never turns negative (slope_min_rel >= 0, to numerical noise)
dc vsw 0 $&vdd 5m
let itr = -1e6*i(vtro)
let sl = deriv(itr)
let vs = v(vsw)
let nsw = length(vs)
* slope at vcm (index nearest vdd/2)
let kc = floor(nsw/2)
let slc = sl[kc]
let k = kc
while k > 0
  if sl[k] < 0.5*slc
    break
  end
  let k = k - 1
end
let cm_lin_lo_v = vs[k]
let k = kc
while k < nsw - 1
  if sl[k] < 0.5*slc
    break
  end
  let k = k + 1
end
let cm_lin_hi_v = vs[k]
let slope_min_rel = minimum(sl)/slc
let i_trim_at_vss_ua = itr[0]/3
let i_trim_at_vdd_ua = itr[nsw-1]/3
echo "cm_lin_lo_v = $&cm_lin_lo_v"
echo "cm_lin_hi_v = $&cm_lin_hi_v"
echo "slope_min_rel = $&slope_min_rel"
echo "i_trim_at_vss_ua = $&i_trim_at_vss_ua"
echo "i_trim_at_vdd_ua = $&i_trim_at_vdd_ua"
destroy all

* ---- loop gain over the load cases ----
set pmmin = 1000
set fumax = 0
set dcmin = 1000
foreach nn 1 2 3
  foreach cc 2.45p 5.9p
    foreach rr 1e6 1e8 1e12
      alterparam ntrim = $nn
      alterparam cnode = $cc
      alterparam rnode = $rr
      reset
      alter vinj acmag=1
      alter iinj acmag=0
      ac dec 40 1k 10g
      let tv = -v(ctlp)/v(m)
      set pv = $curplot
      alter vinj acmag=0
      alter iinj acmag=1
      ac dec 40 1k 10g
      let ti = i(vinj)/i(vmeas)
      let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
      let tmag = abs(t)
      let tph = 180/pi*cph(t)
      let ff = real(frequency)
      let np = length(ff)
      let dcg = db(tmag[0])
      let k = 1
      while k < np - 1
        if tmag[k] < 1
          break
        end
        let k = k + 1
      end
      if tmag[0] < 1
        let pm = 180
        let fum = 0
      else
        let a = log10(tmag[k-1])/(log10(tmag[k-1]) - log10(tmag[k]))
        let fum = 1e-6*ff[k-1]*(ff[k]/ff[k-1])^a
        let pm = 180 + tph[k-1] + a*(tph[k] - tph[k-1])
      end
      echo "case ntrim $nn cnode $cc rnode $rr : pm $&pm deg, f_unity $&fum MHz, dc gain $&dcg dB"
      if pm < $pmmin
        set pmmin = "$&pm"
        set pmcase = "ntrim $nn cnode $cc rnode $rr"
      end
      if fum > $fumax
        set fumax = "$&fum"
      end
      if dcg < $dcmin
        set dcmin = "$&dcg"
      end
      destroy $pv
      destroy
    end
  end
end
echo "pm_deg = $pmmin"
echo "worst pm case: $pmcase"
echo "f_unity_mhz = $fumax"
echo "dc_gain_db = $dcmin"

* ---- recovery from a node pair at either rail (ntrim 1, 6 pF: the slowest), to within 20 mV
* of its settled CM level (the static CM error, about 20 mV, is not counted) ----
foreach vv 0 $&vdd
  alterparam ntrim = 1
  alterparam cnode = 5.9p
  alterparam rnode = 1e12
  alterparam vic = $vv
  reset
  tran 5n 10u
  let cm = (v(vp)+v(vn))/2 - v(vcm)
  let tt = time
  let nt = length(tt)
  let cme = abs(cm - cm[nt-1])
  let k = nt - 1
  while k > 0
    if cme[k] > 0.02
      break
    end
    let k = k - 1
  end
  let trec = 1e6*tt[k]
  let cmend = 1000*cme[nt-1]
  if $vv = 0
    echo "t_rec_from_vss_us = $&trec"
  else
    echo "t_rec_from_vdd_us = $&trec"
  end
  destroy
end
.endc
.end
