* correlator operating point and output time constant
* The step is a differential charge on the outputs, with an inductor carrying the DC difference current,
* so the outputs stay balanced at every trim code.

* Supplies, bias and common modes
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 50u
VCM VCM 0 1.2
VRFP RFP 0 1.2
VRFN RFN 0 1.2
VLOP LOP 0 1.4
VLON LON 0 1.4

* RST asserted for the DC point, released at 0.5 ns
VRST RST 0 pulse({vdd} 0 0.5n 50p 50p 1 2)
VRSTB RSTB 0 pulse(0 {vdd} 0.5n 50p 50p 1 2)

* Trim bits of the code, TRIM[9] the most significant
.param code=512
VT0 T0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
VT1 T1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT2 T2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VT3 T3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VT4 T4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VT5 T5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
VT6 T6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
VT7 T7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
VT8 T8 0 {vdd*(floor(code/256) - 2*floor(code/512))}
VT9 T9 0 {vdd*(floor(code/512) - 2*floor(code/1024))}

* Cell, with 10 fF in place of the track-and-hold
XDUT VDD VSS RFP RFN LOP LON OUTP OUTN RST RSTB T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 IBIAS VCM correlator
CLP OUTP 0 10f
CLN OUTN 0 10f

* Hold the DC difference, and kick the outputs apart by about 20 mV at 2 ns
LHOLD OUTP OUTN 100
IKICK OUTN OUTP pulse(0 20u 2n 10p 10p 100p 1)

.control
* Read the DC point at the middle code
op
echo "tail_v = $&v(xdut.tail)"
echo "quad_source_v = $&v(xdut.xa)"

* Find the least VDS - VDSAT of the saturated devices
let least = 10
let margin = abs(@m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmrfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmrfp.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmrfn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmrfn.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmba.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmba.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmbac.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmbac.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmbb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmbb.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmbbc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmbbc.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmq1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmq1.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmq2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmq2.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmq3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmq3.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmq4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmq4.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmcnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcnp.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmcnn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcnn.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmlp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmlp.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmln.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmln.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmcpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcpp.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmcpn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcpn.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmcma.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcma.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmcmb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcmb.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmpmb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpmb.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmfs1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmfs1.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmfs2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmfs2.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmfr1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmfr1.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmfr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmfr2.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmftp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmftp.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmftn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmftn.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmpf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpf2.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmnsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnsa.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmnsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnsb.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmpbcm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpbcm.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmnbleed.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnbleed.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmncasp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmncasp.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmncasn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmncasn.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmndacc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmndacc.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmndacf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmndacf.msky130_fd_pr__nfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac0.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac1.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac2.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac3.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac4.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac5.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac6.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac7.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac8.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let margin = abs(@m.xdut.xmdac9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmdac9.msky130_fd_pr__pfet_01v8[vdsat])
let least = least + (margin - least)*(margin lt least)
let headroom_mv = least*1000
echo "headroom_mv = $&headroom_mv"

* Find the bias node nearest a rail
let nearest = 10
let margin = v(ibias)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.pbleed)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.g)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.vcasp)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.vcasn)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.vbcm)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.vdacc)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.vdacf)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.nfine)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.cma)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.cf)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let margin = v(xdut.nf)
let margin = margin + ({vdd} - 2*margin)*(margin gt {vdd}/2)
let nearest = nearest + (margin - nearest)*(margin lt nearest)
let bias_margin_mv = nearest*1000
echo "bias_margin_mv = $&bias_margin_mv"

* Fit the decay at three equally spaced times, for codes 0, 512 and 1023
set shortest = 1e9
foreach trim 0 512 1023
  alterparam code = $trim
  reset
  tran 0.1n 90n
  meas tran first_outp find v(outp) at=10n
  meas tran first_outn find v(outn) at=10n
  meas tran second_outp find v(outp) at=50n
  meas tran second_outn find v(outn) at=50n
  meas tran third_outp find v(outp) at=90n
  meas tran third_outn find v(outn) at=90n
  let first = first_outp - first_outn
  let second = second_outp - second_outn
  let third = third_outp - third_outn
  let tau = 40/ln((first - second)/(second - third))
  let least_tau = $shortest
  let least_tau = least_tau + (tau - least_tau)*(tau lt least_tau)
  set shortest = "$&least_tau"
  destroy all
end
let tau_o_ns = $shortest
echo "tau_o_ns = $&tau_o_ns"
.endc
.end
