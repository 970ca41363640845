Attenuated gain of one buffer pair at every code

* bias from the filter's own cell, enabled
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd code2 code3 code4 code5 code6 vbn vbp vbota vcmref vcmsense ready lpf_bias

* code pins and their inverses from ideal sources at the rails, set in the sweep below
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0
Vcodeb0 codeb0 0 {vdd}
Vcodeb1 codeb1 0 {vdd}
Vcodeb2 codeb2 0 {vdd}
Vcodeb3 codeb3 0 {vdd}
Vcodeb4 codeb4 0 {vdd}
Vcodeb5 codeb5 0 {vdd}
Vcodeb6 codeb6 0 {vdd}

* differential drive about the OTA output common mode
Vinp inp vcmref dc 0 ac 0.5
Vinn inn vcmref dc 0 ac 0.5 180

* shunt loops closed as in the integrator, 1 pF on each follower as at the filter output
Xdut vdd 0 inp inn followp follown attp attn dgnd drainp drainp drainn drainn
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

* replica input load on each attenuator
* The input strings meet at a floating node, which the differential drive holds at ac ground
* as the integrator's virtual ground does. The dummies go to the shared dgnd.
XRinp_1 attp rinp_1 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_2 rinp_1 rinp_2 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_3 rinp_2 rinp_3 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_4 rinp_3 rinp_4 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_5 rinp_4 rinp_5 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_6 rinp_5 rinp_6 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_7 rinp_6 rinp_7 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinp_t rinp_7 vground 0 sky130_fd_pr__res_high_po w=1.41 l=19.09
XRinn_1 attn rinn_1 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_2 rinn_1 rinn_2 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_3 rinn_2 rinn_3 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_4 rinn_3 rinn_4 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_5 rinn_4 rinn_5 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_6 rinn_5 rinn_6 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_7 rinn_6 rinn_7 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRinn_t rinn_7 vground 0 sky130_fd_pr__res_high_po w=1.41 l=19.09
XRdip_1 attp rdip_1 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRdip_t rdip_1 dgnd 0 sky130_fd_pr__res_high_po w=1.41 l=14
XRdin_1 attn rdin_1 0 sky130_fd_pr__res_high_po w=1.41 l=34.28
XRdin_t rdin_1 dgnd 0 sky130_fd_pr__res_high_po w=1.41 l=14

* open ladders driven by ideal copies of the follower outputs
* The loaded attenuator output carries the ladder's output resistance into the load, so
* alpha*A_f is read here, with the followers still loaded by the real ladders.
Ecopyp copyp 0 followp 0 1
Ecopyn copyn 0 follown 0 1
Xopenp copyp openp opendgnd code0 code1 code2 code3 code4 code5 code6
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 vdd 0 lpf_attenuator
Xopenn copyn openn opendgnd code0 code1 code2 code3 code4 code5 code6
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 vdd 0 lpf_attenuator

.control
* read the supply from an operating point
op
let supply = v(vdd)
set supplyplot = $curplot

* loaded attenuator output, follower and open ladder gains at every code
setplot new
set results = $curplot
let codes = vector(128)
let loaded = vector(128)
let follower = vector(128)
let attenuated = vector(128)
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let level = (rest - 2 * floor(rest / 2)) * {$supplyplot}.supply
    let inverse = {$supplyplot}.supply - level
    alter vcode$&bit dc = $&level
    alter vcodeb$&bit dc = $&inverse
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  ac lin 1 10k 10k
  set analysis = $curplot
  let output = mag(v(attp, attn) / v(inp, inn))
  let gain = mag(v(followp, follown) / v(inp, inn))
  let ratio = mag(v(openp, openn) / v(inp, inn))
  setplot $results
  let loaded[code] = {$analysis}.output
  let follower[code] = {$analysis}.gain
  let attenuated[code] = {$analysis}.ratio
  destroy $analysis
  let code = code + 1
end

set wr_singlescale
set wr_vecnames
wrdata attenuator.txt attenuated follower loaded
.endc
.end
