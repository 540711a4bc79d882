opamp_oppoint  gain devices of gmci_opamp at unity feedback, chopper low
* =============================================================================
* opamp_oppoint.sp  operating point of the op-amp's gain devices
* =============================================================================
Vdd vdd 0 {vdd}
Vref ref 0 0.65
Vch ch 0 0
Bib vdd ib I = 0.5u*(temper+273.15)/(27+273.15)
Xdut ref out out ib ch vdd 0 gmci_opamp
.option gmin=1e-15 reltol=1e-6 vntol=1e-9 abstol=1e-16
.control
op
let id_m1 = 1e6*abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id])
let gm_m1 = 1e6*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds_m1 = 1e9*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]
echo "id_ua = $&id_m1"
echo "gm_us = $&gm_m1"
echo "gds_ns = $&gds_m1"
let id_m2 = 1e6*abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id])
let gm_m2 = 1e6*@m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]
let gds_m2 = 1e9*@m.xdut.xm2.msky130_fd_pr__nfet_01v8[gds]
echo "id_ua = $&id_m2"
echo "gm_us = $&gm_m2"
echo "gds_ns = $&gds_m2"
let id_m3 = 1e6*abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[id])
let gm_m3 = 1e6*@m.xdut.xm3.msky130_fd_pr__pfet_01v8[gm]
let gds_m3 = 1e9*@m.xdut.xm3.msky130_fd_pr__pfet_01v8[gds]
echo "id_ua = $&id_m3"
echo "gm_us = $&gm_m3"
echo "gds_ns = $&gds_m3"
let id_m4 = 1e6*abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8[id])
let gm_m4 = 1e6*@m.xdut.xm4.msky130_fd_pr__pfet_01v8[gm]
let gds_m4 = 1e9*@m.xdut.xm4.msky130_fd_pr__pfet_01v8[gds]
echo "id_ua = $&id_m4"
echo "gm_us = $&gm_m4"
echo "gds_ns = $&gds_m4"
let id_m5 = 1e6*abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id])
let gm_m5 = 1e6*@m.xdut.xm5.msky130_fd_pr__nfet_01v8[gm]
let gds_m5 = 1e9*@m.xdut.xm5.msky130_fd_pr__nfet_01v8[gds]
echo "id_ua = $&id_m5"
echo "gm_us = $&gm_m5"
echo "gds_ns = $&gds_m5"
let id_m6 = 1e6*abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[id])
let gm_m6 = 1e6*@m.xdut.xm6.msky130_fd_pr__pfet_01v8[gm]
let gds_m6 = 1e9*@m.xdut.xm6.msky130_fd_pr__pfet_01v8[gds]
echo "id_ua = $&id_m6"
echo "gm_us = $&gm_m6"
echo "gds_ns = $&gds_m6"
let id_m7 = 1e6*abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[id])
let gm_m7 = 1e6*@m.xdut.xm7.msky130_fd_pr__nfet_01v8[gm]
let gds_m7 = 1e9*@m.xdut.xm7.msky130_fd_pr__nfet_01v8[gds]
echo "id_ua = $&id_m7"
echo "gm_us = $&gm_m7"
echo "gds_ns = $&gds_m7"
.endc
.end
