kasrx comparator: input offset by bisection over short strobed runs, and supply current

.param vcm=0.3 vd=0

vdd vdd 0 {vdd}
vss vss 0 0

* differential input about 0.3 V, each side through its own source resistance
vp srcp 0 {vcm + vd / 2}
vn srcn 0 {vcm - vd / 2}
xrp srcp inp vss rsil w=1e-6 l=20e-6 b=0 m=1
xrn srcn inn vss rsil w=1e-6 l=20e-6 b=0 m=1
cinp inp 0 2p
cinn inn 0 2p

* 20 MHz strobe, 1 ns edges through 50 ohm
vclk clks 0 pulse 0 {vdd} 20n 1n 1n 24n 50n
rclk clks clk 50

xdut vdd vss inp inn clk out kasrx_comparator
xload outbuf out vdd vss sg13g2_buf_1

* latch set low at the operating point, since a metastable start stalled a fast-corner run
.ic v(out)=0 v(xdut.outb)={vdd}

.options method=gear reltol=1e-4 num_threads=1
.control
save v(out) v(vdd) i(vdd)

* each run is a new plot, so the search bounds are kept as variables
* the latch is undefined after the operating point, so the third decision is read
set low = -10m
set high = 10m
set bracket = 0
foreach vin -10m 10m
  alterparam vd = $vin
  reset
  tran 0.5n 160n
  meas tran decision find v(out) at=155n
  let threshold = 0.5 * v(vdd)[0]
  let count = $bracket + (decision gt threshold)
  set bracket = "$&count"
end

if $bracket = 1
  repeat 14
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam vd = $middle
    reset
    tran 0.5n 160n
    meas tran decision find v(out) at=155n
    let threshold = 0.5 * v(vdd)[0]
    if decision gt threshold
      set high = $middle
    else
      set low = $middle
    end
  end
  let comp_offset_mv = 1000 * ($low + $high) / 2
  echo "comp_offset_mv = $&comp_offset_mv"
else
  echo "comparator: decisions at -10 mV and +10 mV do not bracket the offset"
end

* supply current over two strobes, and decision time, 1 mV above the offset
let drive = ($low + $high) / 2 + 1m
alterparam vd = $&drive
reset
save v(out) v(vdd) i(vdd) v(clk) v(xdut.op)
tran 0.5n 170n
meas tran idd avg i(vdd) from=70n to=170n
let threshold = 0.5 * v(vdd)[0]
meas tran decision_time trig v(clk) val=$&threshold rise=2 targ v(xdut.op) val=$&threshold rise=2
let comp_idd_ua = -1e6 * idd
let comp_delay_ns = 1e9 * decision_time
echo "comp_idd_ua = $&comp_idd_ua"
echo "comp_delay_ns = $&comp_delay_ns"
.endc
.end
