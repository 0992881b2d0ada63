module pair (a,
    y,
    b);
 input [1:0] a;
 output y;
 input b;

 wire \mid[0] ;

 sky130_fd_sc_hd__nand2_1 _1_ (.A(a[1]),
    .B(b),
    .Y(\mid[0] ));
 sky130_fd_sc_hd__inv_1 \out$_inv_  (.A(\mid[0] ),
    .Y(y));
endmodule
