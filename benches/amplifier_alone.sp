* lemxtalclock amplifier_alone bench: small-signal transconductance at 16 MHz at the start-up bias

* supply; vdd_sw on, as after en
vsupply vdd 0 {vdd}
vswitched vdd_sw 0 {vdd}

* start-up bias: the regulator's 4/1 output diode at its largest current, 5 uA,
* which the 60 fingers of xm2 mirror to 300 uA, with the regulator's MIM on vbp
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vbp 0 5u
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* amplifier with an ammeter in its vss lead; the servo holds the xout mean as in the core
xamplifier xin xout vb vbp vdd vdd_sw amp_vss amplifier
vamp amp_vss 0 0

* xin driven through a large capacitor, so that Rb and the servo still set its mean
vdrive drive 0 dc 0 ac 1
cdrive drive xin 1u

* xout held at AC ground through an ammeter, the crystal pins' 22 pF each as well
vsense xout sink 0
csink sink 0 1u
cpin_in xin 0 22p

.control
set num_threads=1
op
let start_ua = i(vamp)*1e6
let xout_mv = v(xout)*1e3
let xin_mv = v(xin)*1e3
print start_ua
print xout_mv
print xin_mv
ac lin 1 16e6 16e6
* the drain's signal current flows in from the sink, so i(vsense) is -gm v(xin)
let gm_ms = -real(i(vsense)/v(xin))*1e3
print gm_ms
.endc
.end
