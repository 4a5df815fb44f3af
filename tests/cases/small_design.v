// ------------------------------------------------------------------------------
// small_design.v: 4-bit ripple-carry adder and 4-to-1 multiplexer
// ------------------------------------------------------------------------------
module adder4 (input [3:0] a, input [3:0] b, input cin, output [3:0] sum, output cout);
    wire [4:0] carry;
    assign carry[0] = cin;
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : stage
            assign sum[i] = a[i] ^ b[i] ^ carry[i];
            assign carry[i + 1] = (a[i] & b[i]) | (carry[i] & (a[i] ^ b[i]));
        end
    endgenerate
    assign cout = carry[4];
endmodule

module mux4 (input [3:0] d, input [1:0] s, output y);
    assign y = s[1] ? (s[0] ? d[3] : d[2]) : (s[0] ? d[1] : d[0]);
endmodule

module small_design (input [3:0] a, input [3:0] b, input cin, input [3:0] d, input [1:0] s,
                     output [3:0] sum, output cout, output y);
    adder4 adder (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout));
    mux4 mux (.d(d), .s(s), .y(y));
endmodule
