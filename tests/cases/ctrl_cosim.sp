* yucan_ctrl driving RC loads through XSPICE d_cosim and Icarus

* The bridges, the oscillator and the d_cosim instance each default to a 1 ns delay. They are given 1 ps here,
* so that the pins move within one edge time of the clock.

* CLOCK
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[100meg 100meg] rise_delay=1e-12 fall_delay=1e-12

* REQUESTS
* The clock rises at 5 ns and every 10 ns after, and each request changes between two rising edges.
vreset reset 0 pwl(0 0 22n 0 22.1n 1.8)
vband band_request 0 pwl(0 0 302n 0 302.1n 1.8)
vcode1 code1_request 0 pwl(0 0 52n 0 52.1n 1.8)
vcode0 code0_request 0 pwl(0 0 152n 0 152.1n 1.8)
vqen qen_request 0 pwl(0 0 52n 0 52.1n 1.8)
arequests [reset band_request code1_request code0_request qen_request] [reset_d band_d code1_d code0_d qen_d] request
.model request adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

* LOGIC
alogic [clk reset_d band_d code1_d code0_d qen_d] [band_out code1_out code0_out qen_out] control
.model control d_cosim simulation="ivlng" sim_args=["yucan_ctrl_cosim.vvp"] delay=1e-12

* PINS
apins [band_out code1_out code0_out qen_out] [band_drive code1_drive code0_drive qen_drive] pin
.model pin dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p
rband band_drive band 100
cband band 0 20f
rcode1 code1_drive code1 100
ccode1 code1 0 20f
rcode0 code0_drive code0 100
ccode0 code0 0 20f
rqen qen_drive qen 100
cqen qen 0 20f

.control
tran 50p 600n
meas tran band_reset_v find v(band) at=10n
meas tran qen_reset_v find v(qen) at=10n
meas tran qen_on when v(qen)=0.9 rise=1
meas tran code1_on when v(code1)=0.9 rise=1
meas tran code0_on when v(code0)=0.9 rise=1
meas tran qen_off when v(qen)=0.9 fall=1
meas tran band_flip when v(band)=0.9 rise=1
meas tran qen_back when v(qen)=0.9 rise=2
let qen_latency_ns = (qen_on - 55n) * 1e9
let code0_latency_ns = (code0_on - 155n) * 1e9
let tail_off_before_flip_ns = (band_flip - qen_off) * 1e9
let tail_off_after_flip_ns = (qen_back - band_flip) * 1e9
print band_reset_v qen_reset_v qen_latency_ns code0_latency_ns tail_off_before_flip_ns tail_off_after_flip_ns
.endc
.end
