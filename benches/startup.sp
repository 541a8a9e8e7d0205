* startup of the bias, the LNA bias loop and the TIA
.include ../cells/kasrx_rx.spice

.options num_threads=1 method=gear reltol=1e-4

* bias, LNA, TIA and mixer with the LO parked, as in calibration
.subckt startup_chain vdd iref
xbias vdd 0 iref lna_bias tia_bias vdd kasrx_bias
xfront vdd 0 rfin lna_out lna_bias lna_on kasrx_front
xlna_on lna_on vdd 0 sg13g2_tielo
xcblock rfin rf_dc cap_cmim w=55u l=55u m=1
xrant rf_dc 0 0 rsil w=2u l=13u b=0 m=1
xtia vdd 0 inp inn outp outn tia_bias lo_on kasrx_tia
xlo_on lo_on vdd 0 sg13g2_tielo
xmix lna_out lop lon inp inn 0 kasrx_mixer
xrlop lop 0 0 rsil w=2u l=13u b=0 m=1
xrlon lon 0 0 rsil w=2u l=13u b=0 m=1
xcl1 outp 0 cap_cmim w=36.5u l=36.5u m=1
xcl2 outn 0 cap_cmim w=36.5u l=36.5u m=1
* comparator held in reset
xcmp vdd 0 outp outn clk decision kasrx_comparator
xrclk clk 0 0 rsil w=2u l=13u b=0 m=1
.ends

* supply and reference current ramp over 1 us
vramp vdd_ramp 0 pwl(0 0 1u {vdd})
iramp vdd_ramp iref_ramp pwl(0 0 1u 10u)
xramp vdd_ramp iref_ramp startup_chain

* full supply, every TIA node held at vdd through the operating point and released at 0
vhigh vdd_high 0 {vdd}
ihigh vdd_high iref_high 10u
xhigh vdd_high iref_high startup_chain
.ic v(xhigh.inp)={vdd} v(xhigh.inn)={vdd} v(xhigh.outp)={vdd} v(xhigh.outn)={vdd} v(xhigh.tia_bias)={vdd}
.ic v(xhigh.xtia.tail)={vdd} v(xhigh.xtia.x1p)={vdd} v(xhigh.xtia.x1n)={vdd}
.ic v(xhigh.xtia.s4p)={vdd} v(xhigh.xtia.s4n)={vdd} v(xhigh.xtia.vcn)={vdd}
.ic v(xhigh.xtia.zp)={vdd} v(xhigh.xtia.zn)={vdd} v(xhigh.xtia.nb)={vdd} v(xhigh.xtia.pc)={vdd}
.ic v(xhigh.xtia.d1)={vdd} v(xhigh.xtia.d2)={vdd} v(xhigh.xtia.tc)={vdd} v(xhigh.xtia.cms)={vdd}
.ic v(xhigh.xtia.vref)={vdd}

* full supply, TIA inputs and outputs held at vdd and the rest left to the operating point:
* the state with both stages off
vheld vdd_held 0 {vdd}
iheld vdd_held iref_held 10u
xheld vdd_held iref_held startup_chain
.ic v(xheld.inp)={vdd} v(xheld.inn)={vdd} v(xheld.outp)={vdd} v(xheld.outn)={vdd}

* full supply, the halves held apart through the operating point (x1p, inp and outn at vdd,
* x1n, inn and outp at vss): the symmetric starts above cannot choose a differential state,
* so this one leans the TIA into the state its cross-coupled first-stage loads favour
vsplit vdd_split 0 {vdd}
isplit vdd_split iref_split 10u
xsplit vdd_split iref_split startup_chain
.ic v(xsplit.inp)={vdd} v(xsplit.outn)={vdd} v(xsplit.xtia.x1p)={vdd}
.ic v(xsplit.inn)=0 v(xsplit.outp)=0 v(xsplit.xtia.x1n)=0

.control
save v(iref_ramp) v(xramp.tia_bias) v(xramp.outp) v(xramp.outn) v(iref_high) v(xhigh.tia_bias) v(xhigh.outp) v(xhigh.outn)
save v(iref_held) v(xheld.tia_bias) v(xheld.outp) v(xheld.outn) v(xheld.xtia.x1p)
save v(iref_split) v(xsplit.tia_bias) v(xsplit.outp) v(xsplit.outn)
save v(xramp.xfront.gate) v(xhigh.xfront.gate) v(xheld.xfront.gate) v(xsplit.xfront.gate)
tran 5n 11u
rusage accept rejected trantime
linearize
let last = length(time) - 1

* the ramp start counts from the end of the ramp, the others from their release
let origin_ramp = 1
let origin_high = 0
let origin_held = 0
let origin_split = 0
let first_held = v(xheld.xtia.x1p)[0]
echo x1p_held_start_v = $&first_held

* Settled once the output common mode, the differential output, the reference and both bias
* nodes stay within 20 mV of their final values. A differential output left beyond the DAC's
* reach (93 mV, code +31) is a TIA that did not come out of a latched state.
foreach start ramp high held split
  let cm = (v(x{$start}.outp) + v(x{$start}.outn)) / 2
  let diff = v(x{$start}.outp) - v(x{$start}.outn)
  let off = abs(cm - cm[last])
  let swing = abs(diff - diff[last])
  let off = off * (off ge swing) + swing * (off lt swing)
  let bias = abs(v(iref_$start) - v(iref_$start)[last])
  let off = off * (off ge bias) + bias * (off lt bias)
  let pin = abs(v(x{$start}.tia_bias) - v(x{$start}.tia_bias)[last])
  let off = off * (off ge pin) + pin * (off lt pin)
  let gate = abs(v(x{$start}.xfront.gate) - v(x{$start}.xfront.gate)[last])
  let off = off * (off ge gate) + gate * (off lt gate)
  let k = last
  while k > 0
    if off[k] > 0.02
      break
    end
    let k = k - 1
  end
  let settle = time[k] * 1e6 - origin_$start
  if settle < 0
    let settle = 0
  end
  let final = cm[last]
  if final < 0.15
    echo the $start start ends with its output common mode at $&final V
    let settle = 99
  end
  if final > 0.5
    echo the $start start ends with its output common mode at $&final V
    let settle = 99
  end
  let apart = diff[last]
  if abs(apart) > 0.093
    echo the $start start ends with its outputs $&apart V apart
    let settle = 99
  end
  let apart_mv = 1000 * apart
  echo cm_{$start}_v = $&final
  echo diff_{$start}_mv = $&apart_mv
  echo settle_{$start}_us = $&settle
  let settle_$start = settle
end

let settle = settle_ramp
if settle_high > settle
  let settle = settle_high
end
if settle_held > settle
  let settle = settle_held
end
if settle_split > settle
  let settle = settle_split
end
echo settle_us = $&settle
.endc

.end
