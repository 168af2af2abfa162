`timescale 1ns / 1ps

// self-checking bench of the model: two standard frames against hand-worked
// answers, with the parameter file given by +sbdi_row_parameters=
module sbdi_row_tb;
    localparam real SUPPLY = 1.8;
    localparam real CAPACITANCE = 0.5e-12;
    localparam real TOLERANCE = 1.0e-3;

    real iph [8] = '{5.0e-9, 2.5e-9, 0.0, 0.0, 0.0, 0.0, 0.0, 1.25e-9};
    real col [8];
    logic rst_b, sel, dyrst;
    logic clr_b = 1'b1;
    int checks = 0;
    int failures = 0;

    standard_frame clocks (.rst_b(rst_b), .sel(sel), .dyrst(dyrst));
    sbdi_row row (
        .iph0(iph[0]), .iph1(iph[1]), .iph2(iph[2]), .iph3(iph[3]),
        .iph4(iph[4]), .iph5(iph[5]), .iph6(iph[6]), .iph7(iph[7]),
        .rst_b(rst_b), .sel(sel), .dyrst(dyrst), .clr_b(clr_b),
        .col0(col[0]), .col1(col[1]), .col2(col[2]), .col3(col[3]),
        .col4(col[4]), .col5(col[5]), .col6(col[6]), .col7(col[7])
    );

    // a column level against the charge integrated since the reset was released at 2 us
    task automatic expect_levels(string what, real integrated_us);
        // one call a clock, since $isunknown of a concatenation reads known bits as unknown in this Icarus
        checks++;
        if ($isunknown(rst_b) || $isunknown(sel) || $isunknown(dyrst)) begin
            $display("FAIL %s: a clock is unknown", what);
            failures++;
        end
        for (int p = 0; p < 8; p++) begin
            real expected;
            expected = SUPPLY - iph[p] * integrated_us * 1.0e-6 / CAPACITANCE;
            checks++;
            if (col[p] != col[p]) begin
                $display("FAIL %s: column %0d is NaN, never written after reset", what, p);
                failures++;
            end else if (col[p] - expected > TOLERANCE || expected - col[p] > TOLERANCE) begin
                $display("FAIL %s: column %0d at %.4f V, expected %.4f V", what, p, col[p], expected);
                failures++;
            end
        end
    endtask

    task automatic expect_discharged(string what);
        for (int p = 0; p < 8; p++) begin
            checks++;
            if (col[p] != 0.0) begin
                $display("FAIL %s: column %0d at %.4f V, expected 0", what, p, col[p]);
                failures++;
            end
        end
    endtask

    initial begin
        // first frame: 5 nA falls by 0.8 V in 80 us
        #2.4us expect_discharged("reset-level discharge");
        #0.6us expect_levels("reset-level read", 1.0);
        #79.0us expect_levels("signal read", 80.0);

        // second frame: the reset brings every node back to the supply
        #21.0us expect_levels("reset-level read after the next reset", 1.0);
        #79.0us expect_levels("second signal read", 80.0);

        $display("sbdi_row_tb: %0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "sbdi_row_tb: failed");
        $display("sbdi_row_tb: passed");
        $finish;
    end
endmodule
