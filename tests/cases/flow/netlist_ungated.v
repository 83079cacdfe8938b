module snarl_cal (clk_ref, rst_n);
 sky130_fd_sc_hd__dfrtp_1 \done$_DFF_PN0_ (.CLK(clk_ref), .D(_02_), .Q(done), .RESET_B(rst_n));
endmodule
