kasrx offset calibration, LO parked, R_bb replica in place
.include ../cells/kasrx_rx.spice

xrx vdd 0 rfin lop lon iref clk rst_n cal_en cal_done lo_on lna_on bbp bbn kasrx_rx

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 10u

* antenna pin terminated, LO parked through 50 ohm
rs rfin_src 0 50
cblock rfin_src rfin 100p
vlop lop_src 0 0
rlop lop_src lop 50
vlon lon_src 0 0
rlon lon_src lon 50
vlo_on lo_on_src 0 0
rlo_on lo_on_src lo_on 50
vlna_on lna_on_src 0 0
rlna_on lna_on_src lna_on 50

* clock, reset and enable, each through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 1.5u 0 1.501u {vdd})
ren en_src cal_en 50

* forced offset of about 16 LSB at the TIA inputs when force = 1: 8.7 uA into inp, 8.7 uA out of inn
.param force=0
rforcep vdd xrx.inp {force > 0.5 ? (vdd - 0.3) / 8.7u : 1e15}
rforcen xrx.inn 0 {force > 0.5 ? 0.3 / 8.7u : 1e15}

* baseband loads
cbbp bbp 0 2p
cbbn bbn 0 2p
cdone cal_done 0 10f

* trapezoidal integration at reltol 3e-4, as in the receiver's sequence decks; with the LO parked
* the step may grow to 10 ns, which moved the residuals of two seeds by less than 1 uV
.options method=trap reltol=3e-4 klu
.tran 1n 5.3u 0 10n

.control
* the truncation tolerance of the circuit without the XSPICE bridges, which ngspice tightens
set xtrtol=7
run
let output = v(bbp) - v(bbn)
meas tran pretrim_v avg output from=1.3u to=1.45u
let enable_level = v(cal_en) / v(vdd)
let done_level = v(cal_done) / v(vdd)
meas tran t_enable when enable_level=0.5 rise=1
meas tran t_done when done_level=0.5 rise=1
meas tran residual_v avg output from=5.0u to=5.25u
meas tran b5 find v(xrx.code5) at=5.2u
meas tran b4 find v(xrx.code4) at=5.2u
meas tran b3 find v(xrx.code3) at=5.2u
meas tran b2 find v(xrx.code2) at=5.2u
meas tran b1 find v(xrx.code1) at=5.2u
meas tran b0 find v(xrx.code0) at=5.2u
meas tran half_v find v(xrx.half) at=5.2u
let vth = 0.5 * v(vdd)[0]
let pretrim_mv = 1000 * pretrim_v
let residual_mv = 1000 * abs(residual_v)
let cal_cycles = ceil((t_done - t_enable) / 50n)
let code = 32 * (b5 gt vth) + 16 * (b4 gt vth) + 8 * (b3 gt vth) + 4 * (b2 gt vth) + 2 * (b1 gt vth) + (b0 gt vth) - 32
let half_after = half_v gt vth
echo "pretrim_mv = $&pretrim_mv"
echo "residual_mv = $&residual_mv"
echo "cal_cycles = $&cal_cycles"
echo "code = $&code"
echo "half_after = $&half_after"
.endc
.end
