* =============================================================================
* pins_code32.spice  Code 32 and TC bits 5 from kit buffers
* =============================================================================

Rlow  low 0 1k
Xb0 low    0 0 vlogic vlogic code0 sky130_fd_sc_hd__buf_2
Xb1 low    0 0 vlogic vlogic code1 sky130_fd_sc_hd__buf_2
Xb2 low    0 0 vlogic vlogic code2 sky130_fd_sc_hd__buf_2
Xb3 low    0 0 vlogic vlogic code3 sky130_fd_sc_hd__buf_2
Xb4 low    0 0 vlogic vlogic code4 sky130_fd_sc_hd__buf_2
Xb5 vlogic 0 0 vlogic vlogic code5 sky130_fd_sc_hd__buf_2
Xt0 vlogic 0 0 vlogic vlogic tc0 sky130_fd_sc_hd__buf_1
Xt1 low    0 0 vlogic vlogic tc1 sky130_fd_sc_hd__buf_1
Xt2 vlogic 0 0 vlogic vlogic tc2 sky130_fd_sc_hd__buf_1
Xt3 low    0 0 vlogic vlogic tc3 sky130_fd_sc_hd__buf_1
