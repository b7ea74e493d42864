// Kit compositions of the central gates, with the next-state function each must match

// next state Z+ of each gate, from the inputs and the present Z
module th22_function(input A, B, Z, output N);
  assign N = (A & B) | (Z & (A | B));
endmodule

module th22n_function(input A, B, RST, Z, output N);
  assign N = !RST & ((A & B) | (Z & (A | B)));
endmodule

module th23_function(input A, B, C, Z, output N);
  assign N = (A & B) | (A & C) | (B & C) | (Z & (A | B | C));
endmodule

module th23w2_function(input A, B, C, Z, output N);
  assign N = A | (B & C) | (Z & (A | B | C));
endmodule

// TH22: majority of A, B and Z, as o21ai and two nand2
module th22_kit(input A, B, Z, output N);
  wire either, both;
  sg13g2_o21ai_1 u_either (.A1(A), .A2(B), .B1(Z), .Y(either));
  sg13g2_nand2_1 u_both (.A(A), .B(B), .Y(both));
  sg13g2_nand2_1 u_out (.A(either), .B(both), .Y(N));
endmodule

// TH22n: the TH22 majority with its last gate an a21oi, so RST clears it
module th22n_kit(input A, B, RST, Z, output N);
  wire either, both;
  sg13g2_o21ai_1 u_either (.A1(A), .A2(B), .B1(Z), .Y(either));
  sg13g2_nand2_1 u_both (.A(A), .B(B), .Y(both));
  sg13g2_a21oi_1 u_out (.A1(either), .A2(both), .B1(RST), .Y(N));
endmodule

// TH23: at least two of A, B, C and Z, as (A+B)(C+Z) + AB + CZ
module th23_kit(input A, B, C, Z, output N);
  wire none_ab, none_cz, pairs;
  sg13g2_nor2_1 u_ab (.A(A), .B(B), .Y(none_ab));
  sg13g2_nor2_1 u_cz (.A(C), .B(Z), .Y(none_cz));
  sg13g2_a22oi_1 u_pairs (.A1(A), .A2(B), .B1(C), .B2(Z), .Y(pairs));
  sg13g2_o21ai_1 u_out (.A1(none_ab), .A2(none_cz), .B1(pairs), .Y(N));
endmodule

// TH23w2: A or the majority of B, C and Z
module th23w2_kit(input A, B, C, Z, output N);
  wire either, set;
  sg13g2_o21ai_1 u_either (.A1(B), .A2(C), .B1(Z), .Y(either));
  sg13g2_a21oi_1 u_set (.A1(B), .A2(C), .B1(A), .Y(set));
  sg13g2_nand2_1 u_out (.A(either), .B(set), .Y(N));
endmodule
