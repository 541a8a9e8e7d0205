kasrx trim dac: tia output step, end codes and input common mode against code

.param n=32 h=0

vdd vdd 0 {vdd}
iref 0 iref 10u

xbias vdd 0 iref bias_lna bias_tia bias_dac kasrx_bias
xmd bias_lna bias_lna 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* lo parked through 50 ohm, lna output held at vdd through a kit resistor
vlop lop_src 0 0
rlop lop_src lop 50
vlon lon_src 0 0
rlon lon_src lon 50
xrl vdd lna_out 0 rsil w=2e-6 l=20e-6 b=0 m=1
xmixer lna_out lop lon inp inn 0 kasrx_mixer

xtia vdd 0 inp inn bbp bbn bias_tia lo_on kasrx_tia
* replica in, as during calibration
xlo_on lo_on vdd 0 sg13g2_tielo
xdac vdd 0 inp inn bias_dac b5 b4 b3 b2 b1 b0 half kasrx_dac

* code n as static levels through standard-cell buffers
vs5 s5 0 {vdd * (floor(n / 32) - 2 * floor(n / 64))}
vs4 s4 0 {vdd * (floor(n / 16) - 2 * floor(n / 32))}
vs3 s3 0 {vdd * (floor(n / 8) - 2 * floor(n / 16))}
vs2 s2 0 {vdd * (floor(n / 4) - 2 * floor(n / 8))}
vs1 s1 0 {vdd * (floor(n / 2) - 2 * floor(n / 4))}
vs0 s0 0 {vdd * (n - 2 * floor(n / 2))}
vsh sh 0 {vdd * h}
xb5 b5 s5 vdd 0 sg13g2_buf_1
xb4 b4 s4 vdd 0 sg13g2_buf_1
xb3 b3 s3 vdd 0 sg13g2_buf_1
xb2 b2 s2 vdd 0 sg13g2_buf_1
xb1 b1 s1 vdd 0 sg13g2_buf_1
xb0 b0 s0 vdd 0 sg13g2_buf_1
xbh half sh vdd 0 sg13g2_buf_1

* baseband loads, comparator parked with its clock low
cbbp bbp 0 2p
cbbn bbn 0 2p
vck ck 0 0
xcomparator vdd 0 bbp bbn ck decision kasrx_comparator

.options num_threads=1
.control
* a failed operating point must show as one, not fall back to a transient
optran 1 1 1 0 10u 0

* code n, and 64 for the half-lsb unit at the mid code
foreach code 0 31 32 33 63 64
  if $code = 64
    alterparam n = 32
    alterparam h = 1
  else
    alterparam n = $code
  end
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
    let out = v(bbp) - v(bbn)
    let cm = (v(inp) + v(inn)) / 2
    let outcm = (v(bbp) + v(bbn)) / 2
    set out$code = "$&out"
    set cm$code = "$&cm"
    set outcm$code = "$&outcm"
    set ok_$code = 1
    echo "code $code: out $&out V, input cm $&cm V"
  end
end

let converged = $ok_0 * $ok_31 * $ok_32 * $ok_33 * $ok_63 * $ok_64
if converged = 1
  let dac_lsb_mv = 1000 * ($out63 - $out0) / 63
  let dac_min_mv = 1000 * ($out0 - $out32)
  let dac_max_mv = 1000 * ($out63 - $out32)
  let dac_span_low_mv = -dac_min_mv
  let dac_step_mv = 1000 * ($out33 - $out31) / 2
  let dac_half_mv = 1000 * ($out64 - $out32)
  let cm_values = vector(5)
  let cm_values[0] = $cm0
  let cm_values[1] = $cm31
  let cm_values[2] = $cm32
  let cm_values[3] = $cm33
  let cm_values[4] = $cm63
  let dac_cm_shift_mv = 1000 * (vecmax(cm_values) - vecmin(cm_values))
  let dac_input_cm_mv = 1000 * $cm32
  let dac_output_cm_mv = 1000 * $outcm32
  echo "dac_lsb_mv = $&dac_lsb_mv"
  echo "dac_min_mv = $&dac_min_mv"
  echo "dac_max_mv = $&dac_max_mv"
  echo "dac_span_low_mv = $&dac_span_low_mv"
  echo "dac_step_mv = $&dac_step_mv"
  echo "dac_half_mv = $&dac_half_mv"
  echo "dac_cm_shift_mv = $&dac_cm_shift_mv"
  echo "dac_input_cm_mv = $&dac_input_cm_mv"
  echo "dac_output_cm_mv = $&dac_output_cm_mv"
else
  echo "error: figures withheld, a code above has no operating point"
end
.endc
.end
