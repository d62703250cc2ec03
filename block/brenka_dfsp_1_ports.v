// Ports of brenka_dfsp_1 for synthesis while the cell has a LEF and no Liberty.
(* blackbox *)
module brenka_dfsp_1 (Q, CLK, D);
    output Q;
    input CLK;
    input D;
endmodule
