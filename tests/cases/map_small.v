// A few gates of mixed logic for the mapping check: an AND-OR-invert, a multiplexer, an
// exclusive OR, a buffered output and a wide NAND.
module map_small (
    input  wire a, b, c, d, e, s,
    output wire y_aoi, y_mux, y_xor, y_buf, y_nand
);
    assign y_aoi  = ~((a & b) | (c & d) | e);
    assign y_mux  = s ? d : c;
    assign y_xor  = a ^ e;
    assign y_buf  = b;
    assign y_nand = ~(a & c & s);
endmodule
