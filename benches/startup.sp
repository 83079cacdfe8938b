Snarl start-up after a 10 us supply ramp, code at mid-scale

.include ../blocks/snarl_osc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vdd    vdd    0 pwl(0 0 10u {vdd})
Vlogic vlogic 0 pwl(0 0 10u {vdd})

* code 32 and TC bits 5 from kit buffers
.include pins_code32.spice

* timer, clock loaded by a kit buffer
* The logic holds the amplifier in hold during reset, so hold follows the
* supply ramp through a kit buffer and the bias starts in hold.
Xhold vlogic 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_1
Xdut  vdd 0 code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 hold clk snarl_osc
Xload clk 0 0 vlogic vlogic clk_out sky130_fd_sc_hd__buf_1

* R and C replicas for the period window
* A second DAC on the same pins and a second capacitor array, each fed 10 nA
* through a sense source, give R at code 32 and C at this corner and
* temperature. The array has no DC path, so .ic holds it at 0 V for the
* operating point.
Irdac  0      rsense 10n
Vrdac  rsense rref   0
Xrdac  vdd 0 rref code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac
Icint  0      csense 10n
Vcint  csense cref   0
Xcint  cref 0 snarl_cint
.ic v(cref)=0

.control
  save v(clk) v(xdut.vr) v(rref) i(vrdac) v(cref) i(vcint)
  tran 50n 1.6m 0 200n
  wrdata startup.txt v(clk) v(xdut.vr) v(rref) i(vrdac) v(cref) i(vcint)
.endc

.end
