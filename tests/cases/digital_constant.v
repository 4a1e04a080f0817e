/* Small gate-level netlist in the form that OpenROAD writes */
module small (y,
    a,
    sel);
 output y;
 input a;
 input [1:0] sel;

 wire \u1.n$1 ;
 wire n2;

 sg13g2_nand2_1 \u1.g[0]  (.A(sel[1]),
    .B(sel[0]),
    .Y(\u1.n$1 ));
 sg13g2_inv_1 g2 (.A(\u1.n$1 ),
    .Y(n2)); // drives y through the assignment
 sg13g2_antennanp ANTENNA_1 (.A(1'b0));
 sg13g2_fill_1 FILLER_0 ();
 sg13g2_fill_1 FILLER_1 ();
 sg13g2_inv_1 clkload0 (.A(1'b0));
 assign y = n2;
endmodule
