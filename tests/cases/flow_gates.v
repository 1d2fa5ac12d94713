module wake_flag (clr_n,
    cmp,
    wake);
 input clr_n;
 input cmp;
 output wake;

 wire net1;
 wire net2;
 wire net;

 sg13g2_dlhrq_1 flag (.D(net),
    .GATE(cmp),
    .RESET_B(net1),
    .Q(net2));
 sg13g2_tiehi flag_1 (.L_HI(net));
 sg13g2_buf_1 input2 (.A(clr_n),
    .X(net1));
 sg13g2_buf_1 output3 (.A(net2),
    .X(wake));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_2 ();
 sg13g2_dlhr_1 spare (.D(net),
    .GATE(cmp),
    .RESET_B(net1),
    .Q(),
    .Q_N());
endmodule
