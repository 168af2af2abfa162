`timescale 1ns / 1ps

// clocks of the standard frame, repeated every 100 us from time 0
module standard_frame (
    output logic rst_b,
    output logic sel,
    output logic dyrst
);
    localparam realtime FRAME = 100us;

    initial begin
        rst_b = 1'b0;
        sel = 1'b0;
        dyrst = 1'b0;
        forever begin
            #2.0us rst_b = 1'b1;

            // reset-level read, released at 2.5 us
            #0.29us dyrst = 1'b1;
            #0.20us dyrst = 1'b0;
            #0.01us sel = 1'b1;
            #0.60us sel = 1'b0;

            // signal read, released at 81.5 us
            #78.19us dyrst = 1'b1;
            #0.20us dyrst = 1'b0;
            #0.01us sel = 1'b1;
            #0.60us sel = 1'b0;

            #17.9us rst_b = 1'b0;
        end
    end
endmodule
