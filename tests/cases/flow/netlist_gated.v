module snarl_cal (clk_ref, rst_n);
 input clk_ref;
 input rst_n;
 sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk_ref), .GATE(_01_), .GCLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \done$_DFF_PN0_ (.CLK(clk), .D(_02_), .Q(done), .RESET_B(rst_n));
 sky130_fd_sc_hd__dlygate4sd3_1 hold1 (.A(_03_), .X(_04_));
endmodule
