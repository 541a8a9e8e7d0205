kasrx comparator: input offset by bisection from below and from above, and supply current

.param vcm=0.3 vd=0 vfar=0

vdd vdd 0 {vdd}
vss vss 0 0

* differential input about 0.3 V, each side through its own source resistance. The first two
* strobes see vfar and the third sees vd, so the third decision follows one on the far side.
vp srcp 0 pwl(0 {vcm + vfar / 2} 100n {vcm + vfar / 2} 101n {vcm + vd / 2})
vn srcn 0 pwl(0 {vcm - vfar / 2} 100n {vcm - vfar / 2} 101n {vcm - vd / 2})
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
* approached from below, the strobes before each decision see -20 mV, and from above +20 mV
set found = 0
foreach far -20m 20m
  alterparam vfar = $far
  let side = $far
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
    let offset = 1000 * ($low + $high) / 2
    if side lt 0
      set offset_below = "$&offset"
    else
      set offset_above = "$&offset"
    end
    let count = $found + 1
    set found = "$&count"
  else
    echo "comparator: after strobes at $far, decisions at -10 mV and +10 mV do not bracket the offset"
  end
end

if $found = 2
  let comp_offset_below_mv = $offset_below
  let comp_offset_above_mv = $offset_above
  let comp_offset_mv = (comp_offset_below_mv + comp_offset_above_mv) / 2
  let comp_hysteresis_mv = comp_offset_below_mv - comp_offset_above_mv
  echo "comp_offset_below_mv = $&comp_offset_below_mv"
  echo "comp_offset_above_mv = $&comp_offset_above_mv"
  echo "comp_offset_mv = $&comp_offset_mv"
  echo "comp_hysteresis_mv = $&comp_hysteresis_mv"
end

* supply current over two strobes, and decision time, 1 mV above the offset
let drive = $offset_below / 1000 + 1m
alterparam vd = $&drive
alterparam vfar = $&drive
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
