`timescale 1ns / 1ps

// the model over one standard frame, photocurrents from +iph0= to +iph7=,
// column samples at 3.0 and 82.0 us written to +samples=
module sbdi_row_frame;
    real iph [8];
    real col [8];
    real reset_level [8];
    logic rst_b, sel, dyrst;
    logic clr_b = 1'b1;
    string path;
    int file;

    standard_frame clocks (.rst_b(rst_b), .sel(sel), .dyrst(dyrst));
    sbdi_row row (
        .iph0(iph[0]), .iph1(iph[1]), .iph2(iph[2]), .iph3(iph[3]),
        .iph4(iph[4]), .iph5(iph[5]), .iph6(iph[6]), .iph7(iph[7]),
        .rst_b(rst_b), .sel(sel), .dyrst(dyrst), .clr_b(clr_b),
        .col0(col[0]), .col1(col[1]), .col2(col[2]), .col3(col[3]),
        .col4(col[4]), .col5(col[5]), .col6(col[6]), .col7(col[7])
    );

    initial begin
        for (int p = 0; p < 8; p++) begin
            string name;
            real value;
            name = $sformatf("iph%0d=%%g", p);
            if (!$value$plusargs(name, value))
                $fatal(1, "sbdi_row_frame: no +iph%0d= given", p);
            iph[p] = value;
        end
        if (!$value$plusargs("samples=%s", path))
            $fatal(1, "sbdi_row_frame: no +samples=FILE given");

        #3.0us;
        for (int p = 0; p < 8; p++)
            reset_level[p] = col[p];
        #79.0us;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "sbdi_row_frame: cannot write %s", path);
        $fdisplay(file, "photocurrent reset_level signal_level");
        for (int p = 0; p < 8; p++) begin
            if (reset_level[p] != reset_level[p] || col[p] != col[p])
                $fatal(1, "sbdi_row_frame: column %0d was never written", p);
            $fdisplay(file, "%.9e %.9e %.9e", iph[p], reset_level[p], col[p]);
        end
        $fclose(file);
        $finish;
    end
endmodule
