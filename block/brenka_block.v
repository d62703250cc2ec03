// CRC-8 and LFSR-16 registers on Brenka cells, with one instance of every row cell kept as drawn.
module brenka_block (
    input  wire        clk,
    input  wire        load,
    input  wire [7:0]  data,
    input  wire [7:0]  crc_in,
    output wire [7:0]  crc_out,
    input  wire [15:0] lfsr_in,
    output wire [15:0] lfsr_out,
    input  wire [3:0]  probe_in,
    output wire [12:0] probe_out
);

    // CRC-8, polynomial x^8 + x^2 + x + 1, one byte per step
    function [7:0] crc8_step(input [7:0] crc, input [7:0] byte_in);
        integer bit_index;
        reg [7:0] value;
        begin
            value = crc ^ byte_in;
            for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
                value = value[7] ? ((value << 1) ^ 8'h07) : (value << 1);
            crc8_step = value;
        end
    endfunction

    // Fibonacci LFSR, taps 16, 14, 13, 11, two steps
    function [15:0] lfsr_step(input [15:0] value);
        lfsr_step = {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
    endfunction

    // REGISTERS
    // No reset: load sets both registers
    reg [7:0]  crc_q;
    reg [15:0] lfsr_q;

    always @(posedge clk) begin
        crc_q  <= load ? crc_in : crc8_step(crc_q, data);
        lfsr_q <= load ? lfsr_in : lfsr_step(lfsr_step(lfsr_q));
    end

    assign crc_out = crc_q;
    assign lfsr_out = lfsr_q;

    // ONE OF EVERY ROW CELL
    brenka_inv_1    keep_inv_1    (.A(probe_in[0]), .Y(probe_out[0]));
    brenka_inv_2    keep_inv_2    (.A(probe_in[1]), .Y(probe_out[1]));
    brenka_buf_1    keep_buf_1    (.A(probe_in[2]), .X(probe_out[2]));
    brenka_buf_2    keep_buf_2    (.A(probe_in[0]), .X(probe_out[3]));
    brenka_nand2_1  keep_nand2_1  (.A(probe_in[0]), .B(probe_in[1]), .Y(probe_out[4]));
    brenka_nand2_2  keep_nand2_2  (.A(probe_in[1]), .B(probe_in[2]), .Y(probe_out[5]));
    brenka_nor2_1   keep_nor2_1   (.A(probe_in[0]), .B(probe_in[2]), .Y(probe_out[6]));
    brenka_nor2_2   keep_nor2_2   (.A(probe_in[1]), .B(probe_in[0]), .Y(probe_out[7]));
    brenka_a21oi_1  keep_a21oi_1  (.A1(probe_in[0]), .A2(probe_in[1]), .B1(probe_in[2]), .Y(probe_out[8]));
    brenka_a21oi_2  keep_a21oi_2  (.A1(probe_in[2]), .A2(probe_in[0]), .B1(probe_in[1]), .Y(probe_out[11]));
    brenka_tiehi    keep_tiehi    (.L_HI(probe_out[9]));
    brenka_tielo    keep_tielo    (.L_LO(probe_out[10]));
    brenka_dfsp_1   keep_dfsp_1   (.CLK(probe_in[3]), .D(probe_in[2]), .Q(probe_out[12]));

endmodule
