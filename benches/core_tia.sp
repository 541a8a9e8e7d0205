kasrx tia alone: transimpedance pole with an rsil standing in for the running mixer

vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias 0 10u

* about 258 ohm across the inputs, the mixer's resistance with the lo running
xrbb inp inn vss rsil w=1e-6 l=36.3e-6 b=0 m=1
iin inn inp dc 0 ac 1

xdut vdd vss inp inn outp outn ibias lo_on kasrx_tia
xlo_on lo_on vdd vss sg13g2_tiehi
coutp outp 0 2p
coutn outn 0 2p

.options num_threads=1
.control
save v(outp) v(outn)
ac dec 50 10k 100meg
let z = abs(v(outp) - v(outn))
meas ac z_low find z at=10k
let corner = z_low / sqrt(2)
meas ac pole when z=$&corner fall=1
let tia_pole_mhz = pole / 1e6
let tia_z_kohm = z_low / 1000
echo "tia_pole_mhz = $&tia_pole_mhz"
echo "tia_z_kohm = $&tia_z_kohm"
.endc
.end
