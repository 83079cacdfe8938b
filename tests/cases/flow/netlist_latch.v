module snarl_cal (clk_ref, rst_n);
 sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk_ref), .GATE(_01_), .GCLK(clk));
 sky130_fd_sc_hd__dlxtp_1 _117_ (.D(_05_), .GATE(clk), .Q(_06_));
endmodule
