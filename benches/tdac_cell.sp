tdac_cell: 6-bit tune-current DAC, all 64 codes, read in one of the gm's tune devices on each line
* The gm's tn and tp are 2:1 copies (four fingers) of the references MN1 and MP6 (two fingers), so
* each carries 2 x I_T. Prints it_code0_ua, it_code32_ua, it_code63_ua (I_T as the tn copy reads it,
* its current / 2; code 32 is I_T0), itp_code0_ua, itp_code63_ua (the same for the tp copy),
* errn_max_pct and errp_max_pct (worst |I/(2 x code x 0.5 uA) - 1| over codes 1..63 of the tn and
* the tp copy), err_max_pct (the worse of the two), mono (1 when both copies rise at every code
* step), and at code 63 the nodes vtn, vtp, iunit and the V_DS
* (vds_*_v, read from node voltages, so that the bench runs on the extracted cell too) of the devices
* that run out first: MN2 (V_DS = z2, under its cascode), the input pair MPR/MCR and the 32x branch
* MP5/MC5.
* The sign-off tool supplies the kit's corner header and the cell netlists.

vsup vdd 0 {vdd}
vgnd vss 0 0

* iunit: the bias cell, fed from 10 uA with 100 Mohm, sinks 5 uA out of the pin.
iref vdd iref 10u
riref vdd iref 100meg
xbias iref iunit vfp vfn vbp vcp vcn vbn vcm vdd vss bias

* Tune code: DC levels (0 or vdd, set by the .control loop) through 1 kohm each.
vb5 b5 vss dc 0
vb4 b4 vss dc 0
vb3 b3 vss dc 0
vb2 b2 vss dc 0
vb1 b1 vss dc 0
vb0 b0 vss dc 0
rb5 b5 d5 1k
rb4 b4 d4 1k
rb3 b3 d3 1k
rb2 b2 d2 1k
rb1 b1 d1 1k
rb0 b0 d0 1k

xdut d5 d4 d3 d2 d1 d0 iunit vtp vtn vdd vss tdac

* Load: the 10 gm cells copy vtn and vtp 2:1, two tn and two tp copies a cell, 20 of each, as drawn
* in the gm (tn 64u/24u and tp 24u/12u, four fingers each); their gate capacitance is the load.
* Drains at 1.1 V, about where the gm's D and G nodes sit. Bench-only devices: m is fine here.
vldn dln vss dc 1.1
xldn dln vtn vss vss sg13_hv_nmos w=64u l=24u ng=4 m=20
vldp dlp vss dc 1.1
xldp dlp vtp vdd vdd sg13_hv_pmos w=24u l=12u ng=4 m=20
* Wire: vtn and vtp each run about 1 mm across the filter, about 0.2 fF/um: 0.2 pF each.
xcwn vtn vss cparasitic c=200f
xcwp vtp vss cparasitic c=200f

* The measured copies, one of each gm tune device (tn 64u/24u, tp 24u/12u, four fingers), drains at
* 1.1 V.
vmn dmn vss dc 1.1
xmn dmn vtn vss vss sg13_hv_nmos w=64u l=24u ng=4 m=1
vmp dmp vss dc 1.1
xmp dmp vtp vdd vdd sg13_hv_pmos w=24u l=12u ng=4 m=1

.control
op
let hi = v(vdd)
let vsup = hi
let itn = vector(64)*0
let itp = vector(64)*0
set opplot = $curplot
let code = 0
while code < 64
  let pins_code = code
.include benches/codepins.inc
  set s_code = "$&code"
  op
  let tn = -i(vmn)
  let tp = i(vmp)
  if $s_code = 63
    let vtn63 = v(vtn)
    let vtp63 = v(vtp)
    let hrn2 = v(xdut.z2)
    let hrpr = v(vdd) - v(xdut.x)
    let hrcr = v(xdut.x) - v(xdut.a)
    let hrp5 = v(vdd) - v(xdut.x5)
    let hrc5 = v(xdut.x5) - v(xdut.n5)
    let vpin = v(iunit)
    set s_vtn63 = "$&vtn63"
    set s_vtp63 = "$&vtp63"
    set s_hrn2 = "$&hrn2"
    set s_hrpr = "$&hrpr"
    set s_hrcr = "$&hrcr"
    set s_hrp5 = "$&hrp5"
    set s_hrc5 = "$&hrc5"
    set s_vpin = "$&vpin"
  end
  set s_tn = "$&tn"
  set s_tp = "$&tp"
  destroy $curplot
  setplot $opplot
  let itn[$s_code] = $s_tn
  let itp[$s_code] = $s_tp
  let code = code + 1
end

* each copy against its 2:1 ratio: 2 x code x 0.5 uA
let lsb = 2*0.5e-6
let errn = 0
let errp = 0
let mono = 1
let c = 1
while c < 64
  let en = abs(itn[c]/(c*lsb) - 1)*100
  let ep = abs(itp[c]/(c*lsb) - 1)*100
  if en > errn
    let errn = en
  end
  if ep > errp
    let errp = ep
  end
  if itn[c] <= itn[c-1]
    let mono = 0
  end
  if itp[c] <= itp[c-1]
    let mono = 0
  end
  let c = c + 1
end

let err = errn
if errp > err
  let err = errp
end
* I_T: a copy's current over its ratio 2
let it0 = itn[0]*1e6/2
let it32 = itn[32]*1e6/2
let it63 = itn[63]*1e6/2
let itp63 = itp[63]*1e6/2
let itp0 = itp[0]*1e6/2
echo "it_code0_ua = $&it0"
echo "itp_code0_ua = $&itp0"
echo "it_code32_ua = $&it32"
echo "it_code63_ua = $&it63"
echo "itp_code63_ua = $&itp63"
echo "errn_max_pct = $&errn"
echo "errp_max_pct = $&errp"
echo "err_max_pct = $&err"
echo "mono = $&mono"
echo "vtn_code63_v = $s_vtn63"
echo "vtp_code63_v = $s_vtp63"
echo "v_iunit_v = $s_vpin"
echo "vds_mn2_v = $s_hrn2"
echo "vds_mpr_v = $s_hrpr"
echo "vds_mcr_v = $s_hrcr"
echo "vds_mp5_v = $s_hrp5"
echo "vds_mc5_v = $s_hrc5"
.endc
.end
