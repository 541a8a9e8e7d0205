kasrx levels: tia input common mode and switch on-resistance against trim code, lo high

.include ../cells/kasrx_rx.spice
.param n=32

.options num_threads=1

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias

* antenna pin terminated through its dc block
rs rfin_src 0 50
cblock rfin_src rfin 100p

* lna and coils
xfront vdd 0 rfin lna_out bias_lna lna_on kasrx_front
xlna_on lna_on vdd 0 sg13g2_tiehi

* lo held with lop high, so rfp reaches inp and rfn reaches inn
vlop lop_src 0 {vdd}
rlop lop_src lop 50
vlon lon_src 0 0
rlon lon_src lon 50
xmixer lna_out lop lon inp inn 0 kasrx_mixer

xtia vdd 0 inp inn bbp bbn bias_tia lo_on kasrx_tia
xlo_on lo_on vdd 0 sg13g2_tiehi
cbbp bbp 0 2p
cbbn bbn 0 2p

xdac vdd 0 inp inn bias_dac b5 b4 b3 b2 b1 b0 half kasrx_dac

* code n = c + 32 as static levels through standard-cell buffers, half-lsb unit tied off
vs5 s5 0 {vdd * (floor(n / 32) - 2 * floor(n / 64))}
vs4 s4 0 {vdd * (floor(n / 16) - 2 * floor(n / 32))}
vs3 s3 0 {vdd * (floor(n / 8) - 2 * floor(n / 16))}
vs2 s2 0 {vdd * (floor(n / 4) - 2 * floor(n / 8))}
vs1 s1 0 {vdd * (floor(n / 2) - 2 * floor(n / 4))}
vs0 s0 0 {vdd * (n - 2 * floor(n / 2))}
xb5 b5 s5 vdd 0 sg13g2_buf_1
xb4 b4 s4 vdd 0 sg13g2_buf_1
xb3 b3 s3 vdd 0 sg13g2_buf_1
xb2 b2 s2 vdd 0 sg13g2_buf_1
xb1 b1 s1 vdd 0 sg13g2_buf_1
xb0 b0 s0 vdd 0 sg13g2_buf_1
xtie half vdd 0 sg13g2_tielo

* wiring between blocks, estimated
xw_lna lna_out 0 cparasitic c=30f
xw_inp inp 0 cparasitic c=15f
xw_inn inn 0 cparasitic c=15f
xw_bbp bbp 0 cparasitic c=10f
xw_bbn bbn 0 cparasitic c=10f

* on-resistance probes, dc 0 so the operating point is untouched: 1 A ac into rfp and
* out of rfn, read as the drop across each conducting switch
iron_p 0 xmixer.rfp dc 0 ac 1
iron_n xmixer.rfn 0 dc 0 ac 1

.control
* a failed operating point must show as one, not fall back to a transient
optran 1 1 1 0 10u 0

foreach code 0 31 32 63
  alterparam n = $code
  reset
  set ok_$code = 0

  * op leaves an empty plot when it fails
  destroy all
  op
  let supply = v(vdd)
  set supply = "$&supply"
  strcmp solved "$supply" ""
  if $solved = 0
    echo "error: no operating point at n $code"
  else
    let cm_in = (v(inp) + v(inn)) / 2
    let cm_out = (v(bbp) + v(bbn)) / 2
    set cm_in_$code = "$&cm_in"
    set cm_out_$code = "$&cm_out"

    * overdrive against the device's own vth, body effect included
    let vov_p = v(lop) - v(xmixer.rfp) - @n.xmixer.xm1.nsg13_lv_nmos[vth]
    let vov_n = v(lop) - v(xmixer.rfn) - @n.xmixer.xm2.nsg13_lv_nmos[vth]
    let vov = vov_p
    if vov_n < vov_p
      let vov = vov_n
    end
    set vov_$code = "$&vov"
    let rgds_p = 1 / @n.xmixer.xm1.nsg13_lv_nmos[gds]
    let rgds_n = 1 / @n.xmixer.xm2.nsg13_lv_nmos[gds]
    echo "n $code: input cm $&cm_in V, output cm $&cm_out V, vov $&vov_p $&vov_n V, 1/gds $&rgds_p $&rgds_n ohm"

    * code as driven, half-lsb off, and the tia out of its high state (both stages off)
    let vhalf = v(vdd) / 2
    let decoded = 32 * (v(b5) gt vhalf) + 16 * (v(b4) gt vhalf) + 8 * (v(b3) gt vhalf) + 4 * (v(b2) gt vhalf) + 2 * (v(b1) gt vhalf) + (v(b0) gt vhalf)
    let half_level = v(half)
    let faults = (abs(decoded - $code) gt 0.5) + (half_level gt vhalf) + (cm_out gt vhalf)
    if faults > 0
      echo "error: at n $code the bits decode to $&decoded, half is $&half_level V and the tia output common mode is $&cm_out V"
    else

      * cc and the off switches take a negligible share of the probe at 1 kHz
      destroy all
      ac lin 1 1k 1k
      let probe = real(v(xmixer.rfp))
      set probe = "$&probe"
      strcmp solved "$probe" ""
      if $solved = 0
        echo "error: no ac solution at n $code"
      else
        let ron_p = real(v(xmixer.rfp) - v(inp))
        let ron_n = real(v(inn) - v(xmixer.rfn))
        let ron = ron_p
        if ron_n > ron_p
          let ron = ron_n
        end
        set ron_$code = "$&ron"
        set ok_$code = 1
        echo "n $code: ron $&ron_p $&ron_n ohm"
      end
    end
  end
end

* figures
let converged = $ok_0 * $ok_31 * $ok_32 * $ok_63
if converged = 1
  let cm_in_mv_m32 = 1000 * $cm_in_0
  let cm_in_mv_m1 = 1000 * $cm_in_31
  let cm_in_mv_0 = 1000 * $cm_in_32
  let cm_in_mv_p31 = 1000 * $cm_in_63
  let lift = vector(4)
  let lift[0] = $cm_in_0 - $cm_out_0
  let lift[1] = $cm_in_31 - $cm_out_31
  let lift[2] = $cm_in_32 - $cm_out_32
  let lift[3] = $cm_in_63 - $cm_out_63

  * signed lift of largest magnitude: the row bounds it on both sides
  let lift_top = vecmax(lift)
  let lift_bottom = vecmin(lift)
  let cm_lift_mv = 1000 * lift_top
  if abs(lift_bottom) > abs(lift_top)
    let cm_lift_mv = 1000 * lift_bottom
  end

  let ron = vector(4)
  let ron[0] = $ron_0
  let ron[1] = $ron_31
  let ron[2] = $ron_32
  let ron[3] = $ron_63
  let ron_max_ohm = vecmax(ron)
  let vov = vector(4)
  let vov[0] = $vov_0
  let vov[1] = $vov_31
  let vov[2] = $vov_32
  let vov[3] = $vov_63
  let vov_min_mv = 1000 * vecmin(vov)
  echo "cm_in_mv_m32 = $&cm_in_mv_m32"
  echo "cm_in_mv_m1 = $&cm_in_mv_m1"
  echo "cm_in_mv_0 = $&cm_in_mv_0"
  echo "cm_in_mv_p31 = $&cm_in_mv_p31"
  let cm_lift_mv_m32 = 1000 * lift[0]
  let cm_lift_mv_m1 = 1000 * lift[1]
  let cm_lift_mv_0 = 1000 * lift[2]
  let cm_lift_mv_p31 = 1000 * lift[3]
  echo "cm_lift_mv_m32 = $&cm_lift_mv_m32"
  echo "cm_lift_mv_m1 = $&cm_lift_mv_m1"
  echo "cm_lift_mv_0 = $&cm_lift_mv_0"
  echo "cm_lift_mv_p31 = $&cm_lift_mv_p31"
  echo "cm_lift_mv = $&cm_lift_mv"
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "vov_min_mv = $&vov_min_mv"
else
  echo "error: figures withheld, a code above has no valid operating point"
end
.endc
.end
