module feedthrough (a,
    b,
    y,
    z);
 input a;
 input b;
 output y;
 output z;

 sg13g2_inv_1 g1 (.A(b),
    .Y(z));
 assign y = a;
endmodule
