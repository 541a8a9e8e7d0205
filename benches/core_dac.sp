kasrx trim dac alone: differential output current over the 64 codes, outputs held at 0.3 V

.param step=100n

vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias 0 10u

* outputs held near the tia input common mode; their currents are the figure
vp inp 0 0.3
vn inn 0 0.3

xdut vdd vss inp inn ibias b5 b4 b3 b2 b1 b0 half kasrx_dac

* code n = 0 to 63 for step each, a binary count through standard-cell buffers, half-lsb unit off
vs0 s0 0 pulse 0 {vdd} {1 * step} 1n 1n {1 * step - 1n} {2 * step}
vs1 s1 0 pulse 0 {vdd} {2 * step} 1n 1n {2 * step - 1n} {4 * step}
vs2 s2 0 pulse 0 {vdd} {4 * step} 1n 1n {4 * step - 1n} {8 * step}
vs3 s3 0 pulse 0 {vdd} {8 * step} 1n 1n {8 * step - 1n} {16 * step}
vs4 s4 0 pulse 0 {vdd} {16 * step} 1n 1n {16 * step - 1n} {32 * step}
vs5 s5 0 pulse 0 {vdd} {32 * step} 1n 1n {32 * step - 1n} {64 * step}
vsh sh 0 0
xb0 b0 s0 vdd vss sg13g2_buf_1
xb1 b1 s1 vdd vss sg13g2_buf_1
xb2 b2 s2 vdd vss sg13g2_buf_1
xb3 b3 s3 vdd vss sg13g2_buf_1
xb4 b4 s4 vdd vss sg13g2_buf_1
xb5 b5 s5 vdd vss sg13g2_buf_1
xbh half sh vdd vss sg13g2_buf_1

.options method=gear reltol=1e-4 num_threads=1
.control
save i(vp) i(vn)
tran 1n 6.4u
let idiff = i(vp) - i(vn)

* the current at the end of each code's step
let level = vector(64)
let code = 0
while code < 64
  let at_time = (code + 0.9) * 100n
  meas tran sample find idiff at=$&at_time
  let level[$&code] = sample
  let code = code + 1
end

let lsb = (level[63] - level[0]) / 63
let steps = level[1,63] - level[0,62]
let dnl = steps / lsb - 1
let line = level[0] + lsb * vector(64)
let inl = (level - line) / lsb
let dac_dnl_lsb = vecmax(abs(dnl))
let dac_inl_lsb = vecmax(abs(inl))
let dac_step_ua = 1e6 * lsb
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_inl_lsb = $&dac_inl_lsb"
echo "dac_step_ua = $&dac_step_ua"
.endc
.end
