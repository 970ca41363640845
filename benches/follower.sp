Follower gain, output resistance, sink headroom and supply current in one buffer pair

* bias from the filter's own cell, enabled
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd code2 code3 code4 code5 code6 vbn vbp vbota vcmref vcmsense ready lpf_bias

* code pins from ideal sources at the rails, set below
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0

* differential drive about the OTA output common mode, vcmref at 5/9 of the supply
* The drive has its own centre because vcmref is a 356 kOhm node, which is not an ac
* ground for the output resistance run.
Vcentre centre 0 {vdd*5/9}
Vinp inp centre dc 0 ac 0.5
Vinn inn centre dc 0 ac 0.5 180

* shunt loops closed as in the integrator, 1 pF on each follower as at the filter output
* The pair has its own supply source, which reads the current of both followers.
Vsupply vdd vbuffer dc 0
Xdut vbuffer 0 inp inn followp follown attp attn dgnd drainp drainp drainn drainn
+ code0 code1 code2 code3 code4 code5 code6 vbn vbp lpf_buffer
* the followers' well junctions and the estimated wire that the input buffer's level carries
Cwellp followp vdd 37f
Cwelln follown vdd 37f
Cwp followp 0 55f
Cwn follown 0 55f
Cwdgnd dgnd 0 70f
Cwattp attp 0 20f
Cwattn attn 0 20f
Cwdp drainp 0 10f
Cwdn drainn 0 10f
Cloadp followp 0 1p
Cloadn follown 0 1p

* Each attenuator output drives biquad A's 1.7 kOhm input resistor into the OTA's
* virtual ground, the heaviest load in the filter. The two sides meet at a floating node.
XRloadp attp vground 0 sky130_fd_pr__res_high_po w=1.41 l=6.26
XRloadn attn vground 0 sky130_fd_pr__res_high_po w=1.41 l=6.26

* test current into the positive follower output, off for the gain run
Itest 0 followp dc 0 ac 0

.control
* read the supply from an operating point
op
let supply = v(vdd)
set supplyplot = $curplot

* results at the lowest and the highest code
setplot new
set results = $curplot
let codes = vector(2)
let gain = vector(2)
let rout_100k = vector(2)
let rout_1meg = vector(2)
let headroom = vector(2)
let shunt = vector(2)
let sink = vector(2)
let supply = vector(2)
let index = 0
while index < 2
  let code = 127 * index
  let codes[index] = code
  let rest = code
  let bit = 0
  while bit < 7
    let level = (rest - 2 * floor(rest / 2)) * {$supplyplot}.supply
    alter vcode$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * standing sink and supply current at the common mode
  op
  set analysis = $curplot
  let current = @m.xdut.xfollown.xsink.msky130_fd_pr__nfet_01v8[id]
  let draw = i(vsupply) / 2
  setplot $results
  let sink[index] = {$analysis}.current
  let supply[index] = {$analysis}.draw
  destroy $analysis

  * gain at 100 kHz
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter itest acmag = 0
  ac lin 1 100k 100k
  set analysis = $curplot
  let ratio = mag(v(followp, follown) / v(inp, inn))
  setplot $results
  let gain[index] = {$analysis}.ratio
  destroy $analysis

  * output resistance with the inputs held, at 100 kHz and 1 MHz
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter itest acmag = 1
  ac lin 1 100k 100k
  set analysis = $curplot
  let impedance = mag(v(followp))
  setplot $results
  let rout_100k[index] = {$analysis}.impedance
  destroy $analysis
  ac lin 1 1meg 1meg
  set analysis = $curplot
  let impedance = mag(v(followp))
  setplot $results
  let rout_1meg[index] = {$analysis}.impedance
  destroy $analysis

  * negative peak of 0.15 V on the n side: sink margin over Vdsat, least shunt current
  alter vinp dc = 0.15
  alter vinn dc = -0.15
  op
  set analysis = $curplot
  let margin = @m.xdut.xfollown.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xfollown.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  let current = @m.xdut.xfollown.xshunt.msky130_fd_pr__pfet_01v8_lvt[id]
  setplot $results
  let headroom[index] = {$analysis}.margin
  let shunt[index] = abs({$analysis}.current)
  destroy $analysis
  alter vinp dc = 0
  alter vinn dc = 0
  let index = index + 1
end

set wr_singlescale
set wr_vecnames
wrdata follower.txt gain rout_100k rout_1meg headroom shunt sink supply
.endc
.end
