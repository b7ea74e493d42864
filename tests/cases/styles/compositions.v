// Kit compositions for the style study's tests

// a connection without its parentheses
module th23_kit(input A, B, C, Z, output N);
  wire none_ab;
  sg13g2_nor2_1 u_ab (.A(A), .B B, .Y(none_ab));
  sg13g2_nand2_1 u_out (.A(none_ab), .B(C), .Y(N));
endmodule

// the port Z left out
module th23w2_kit(input A, B, C, output N);
  sg13g2_a21oi_1 u_set (.A1(B), .A2(C), .B1(A), .Y(N));
endmodule

// B of the last gate left open
module th22n_kit(input A, B, RST, Z, output N);
  wire both;
  sg13g2_nand2_1 u_both (.A(A), .B(B), .Y(both));
  sg13g2_a21oi_1 u_out (.A1(both), .A2(Z), .Y(N));
endmodule
