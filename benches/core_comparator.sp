kasrx comparator alone: systematic input offset by bisection from both input polarities

.param vcm=0.3 vd=0 sign=1

vdd vdd 0 {vdd}
vss vss 0 0

* differential input about 0.3 V, each side through its own source resistance
vp srcp 0 {vcm + sign * vd / 2}
vn srcn 0 {vcm - sign * vd / 2}
xrp srcp inp vss rsil w=1e-6 l=20e-6 b=0 m=1
xrn srcn inn vss rsil w=1e-6 l=20e-6 b=0 m=1
cinp inp 0 2p
cinn inn 0 2p

* 20 MHz strobe, 1 ns edges through 50 ohm
vclk clks 0 pulse 0 {vdd} 20n 1n 1n 24n 50n
rclk clks clk 50

xdut vdd vss inp inn clk out kasrx_comparator
xload outbuf out vdd vss sg13g2_buf_1

.ic v(out)=0 v(xdut.outb)={vdd}

.options method=gear reltol=1e-4 num_threads=1
.control
save v(out) v(vdd)

* sign = 1 drives inp above inn by vd, sign = -1 the reverse, so the second search
* approaches the threshold from the other polarity and the two offsets agree unless
* the decision depends on the drive's history. The time step is capped at 0.2 ns, because
* the slow corner stopped with 'timestep too small' at inp without it.
foreach polarity 1 -1
  alterparam sign = $polarity
  set low = -10m
  set high = 10m
  set bracket = 0
  foreach vin -10m 10m
    alterparam vd = $vin
    reset
    tran 0.5n 160n 0 0.2n
    meas tran decision find v(out) at=155n
    let threshold = 0.5 * v(vdd)[0]
    let count = $bracket + (decision gt threshold)
    set bracket = "$&count"
  end
  if $bracket = 1
    repeat 16
      let middle = ($low + $high) / 2
      set middle = "$&middle"
      alterparam vd = $middle
      reset
      tran 0.5n 160n 0 0.2n
      meas tran decision find v(out) at=155n
      let threshold = 0.5 * v(vdd)[0]
      let high_side = (decision gt threshold)
      if $polarity < 0
        let high_side = 1 - high_side
      end
      if high_side
        set high = $middle
      else
        set low = $middle
      end
    end
    let offset = $polarity * 1000 * ($low + $high) / 2
    if $polarity > 0
      set positive = "$&offset"
    else
      set negative = "$&offset"
    end
  else
    echo "core_comparator: decisions at -10 mV and +10 mV do not bracket the offset"
  end
end

* each run is a new plot, so the two offsets are kept as variables
let comp_offset_pos_mv = $positive
let comp_offset_neg_mv = $negative
let comp_sys_offset_mv = abs(comp_offset_pos_mv)
if abs(comp_offset_neg_mv) > comp_sys_offset_mv
  let comp_sys_offset_mv = abs(comp_offset_neg_mv)
end
echo "comp_offset_pos_mv = $&comp_offset_pos_mv"
echo "comp_offset_neg_mv = $&comp_offset_neg_mv"
echo "comp_sys_offset_mv = $&comp_sys_offset_mv"
.endc
.end
