Integrator amplifier open loop, loaded by its capacitor and buffer
.param load=8p

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd vdd vdd vdd vdd 0 vbn vbp vbota vcmref vcmsense ready lpf_bias

* dc loop through the damping path only, so the inputs sit where the filter puts them
Xdut vdd 0 ap an bp bn fp fn attp attn dgnd dgnd vcmsense
+ vdd vdd 0 vdd vdd vdd 0 vbn vbp vbota lpf_integrator
Rfp attp fbp 20k
Rfn attn fbn 20k
Lfp fbp an 1g
Lfn fbn ap 1g

* ac drive through large capacitors
Vac sp sn dc 0 ac 1
Rmid sn 0 1g
Cinp sp ap 1
Cinn sn an 1

* integrating capacitor as a load to ground, resistors on the attenuator
Cloadp bp 0 {load}
Cloadn bn 0 {load}
Rload attp attn 15.4k

.control
ac dec 40 1k 1g
let gain = mag(v(bp)-v(bn))/mag(v(ap)-v(an))
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=1k
meas ac gbw when gain=1 fall=1
let gbw_mhz = gbw/1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
