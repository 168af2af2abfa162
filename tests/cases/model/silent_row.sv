`timescale 1ns / 1ps

// a row that never writes its columns, for the bench's own test
module sbdi_row (
    input  real  iph0, iph1, iph2, iph3, iph4, iph5, iph6, iph7,
    input  logic rst_b,
    input  logic sel,
    input  logic dyrst,
    input  logic clr_b,
    output real  col0, col1, col2, col3, col4, col5, col6, col7
);
    initial begin
        col0 = $bitstoreal(64'h7FF8000000000000);
        col1 = col0;
        col2 = col0;
        col3 = col0;
        col4 = col0;
        col5 = col0;
        col6 = col0;
        col7 = col0;
    end
endmodule
