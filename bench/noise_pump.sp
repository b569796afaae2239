* Ormeld budget: pump, DAC and bias noise in lock
.include setup.spice
.include params.spice

* supply
Vdd vdd 0 {vdd}

* logic outputs, each through the output resistance of a logic cell
Vcode0 code0_l 0 {c0*vdd}
Vcode1 code1_l 0 {c1*vdd}
Vcode2 code2_l 0 {c2*vdd}
Vcode3 code3_l 0 {c3*vdd}
Vcode4 code4_l 0 {c4*vdd}
Vlow low_l 0 0
Rcode0 code0_l code0 1k
Rcode1 code1_l code1 1k
Rcode2 code2_l code2 1k
Rcode3 code3_l code3 1k
Rcode4 code4_l code4 1k
Rcal_up low_l cal_up 1k
Rcal_dn low_l cal_dn 1k

* detector idle between reference edges
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* bias, DAC and pump as in the top level, vctrl held at the lock voltage
Xbias vbn vdd 0 bias
Xcpdac code0 code1 code2 code3 code4 vbn icp vdd 0 cpdac
Xcp up upb dn dnb cal_up cal_dn code4 icp vctrl vdd 0 cp
Vhold vctrl 0 {v_lock}

* measurement injection into the replica node, a bench current source that is zero at DC
* The source less the sink current flows into this node between edges and into vctrl during the
* reset pulse, so the node's voltage noise times its admittance gives the pump's output noise.
Iinject 0 xcp.replica dc 0 ac 1

* wire loads of the top level
Cw_up up 0 6f
Cw_dn dn 0 6f
Cw_upb upb 0 4f
Cw_dnb dnb 0 4f
Cw_vbn vbn 0 8f
Cw_icp icp 0 6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=8
op
echo replica_v = $&v(xcp.replica)
echo vbnc_v = $&v(xcp.vbnc)
echo hold_a = $&i(vhold)

* admittance of the replica node
ac dec 10 1e3 1e11
let freq = real(frequency)
let z_re = real(v(xcp.replica))
let z_im = imag(v(xcp.replica))
wrdata pump_replica_z.dat freq z_re z_im
destroy all

* voltage noise of the replica node by device
noise v(xcp.replica) iinject dec 10 1e3 1e11 1
setplot previous
write pump_noise.raw
echo pump_noise_done = 1
.endc
.end
