`timescale 1ns / 1ps

// Real-number model of the row. Each integration node obeys
//
//     C(v) dv/dt = -(I_dark(v) + eta(I_ph, v) I_ph)    while rst_b is high
//     v = V_dd                                          while rst_b is low
//
// and each column is the read transfer T(v) while sel is high, 0 while dyrst
// is high, and holds otherwise. C, I_dark, eta, T and V_dd are tables that
// the block runs write, read from the file named by +sbdi_row_parameters=.
// The model starts in the settled state to which the power-up clear brings
// the row, so clr_b has no effect on it.
module sbdi_row (
    input  real  iph0, iph1, iph2, iph3, iph4, iph5, iph6, iph7,
    input  logic rst_b,
    input  logic sel,
    input  logic dyrst,
    input  logic clr_b,
    output real  col0, col1, col2, col3, col4, col5, col6, col7
);
    localparam int PIXELS = 8;
    localparam int MAX_POINTS = 256;
    // integration step in ns, far below the 0.5 us of a read
    localparam real STEP = 10.0;

    real supply;

    // capacitance of int against its level
    int  capacitance_points;
    real capacitance_level [MAX_POINTS];
    real capacitance [MAX_POINTS];

    // injection: dark current and efficiency against photocurrent, at a few levels of int
    int  levels, currents;
    real level [MAX_POINTS];
    real current [MAX_POINTS];
    real dark [MAX_POINTS];
    real efficiency [MAX_POINTS][MAX_POINTS];

    // read transfer, column sample 500 ns after release against int
    int  transfer_points;
    real transfer_level [MAX_POINTS];
    real transfer_sample [MAX_POINTS];

    real integration [PIXELS];

    function automatic real photocurrent(int p);
        case (p)
            0: return iph0;
            1: return iph1;
            2: return iph2;
            3: return iph3;
            4: return iph4;
            5: return iph5;
            6: return iph6;
            default: return iph7;
        endcase
    endfunction

    task automatic drive(int p, real value);
        case (p)
            0: col0 = value;
            1: col1 = value;
            2: col2 = value;
            3: col3 = value;
            4: col4 = value;
            5: col5 = value;
            6: col6 = value;
            default: col7 = value;
        endcase
    endtask

    // parameter file

    function automatic void expect_key(int file, string name);
        string word;
        if ($fscanf(file, "%s", word) != 1 || word != name)
            $fatal(1, "sbdi_row: parameter file: '%s' expected, '%s' found", name, word);
    endfunction

    function automatic int read_count(int file, string name);
        int count;
        expect_key(file, name);
        if ($fscanf(file, "%d", count) != 1 || count < 1 || count > MAX_POINTS)
            $fatal(1, "sbdi_row: parameter file: %s needs a count from 1 to %0d", name, MAX_POINTS);
        return count;
    endfunction

    function automatic real read_number(int file, string name);
        real value;
        if ($fscanf(file, "%g", value) != 1 || value != value)
            $fatal(1, "sbdi_row: parameter file: %s holds something that is not a number", name);
        return value;
    endfunction

    task automatic read_parameters();
        string path;
        int file;
        if (!$value$plusargs("sbdi_row_parameters=%s", path))
            $fatal(1, "sbdi_row: no +sbdi_row_parameters=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sbdi_row: cannot open the parameter file %s", path);

        expect_key(file, "supply");
        supply = read_number(file, "supply");

        capacitance_points = read_count(file, "capacitance");
        for (int k = 0; k < capacitance_points; k++) begin
            capacitance_level[k] = read_number(file, "capacitance");
            capacitance[k] = read_number(file, "capacitance");
            if (capacitance[k] <= 0.0)
                $fatal(1, "sbdi_row: parameter file: capacitance must be positive");
        end

        levels = read_count(file, "levels");
        for (int k = 0; k < levels; k++)
            level[k] = read_number(file, "levels");
        currents = read_count(file, "currents");
        if (currents < 2)
            $fatal(1, "sbdi_row: parameter file: the efficiency needs two photocurrents or more");
        for (int j = 0; j < currents; j++)
            current[j] = read_number(file, "currents");
        expect_key(file, "dark");
        for (int k = 0; k < levels; k++)
            dark[k] = read_number(file, "dark");
        expect_key(file, "efficiency");
        for (int k = 0; k < levels; k++)
            for (int j = 0; j < currents; j++)
                efficiency[k][j] = read_number(file, "efficiency");

        transfer_points = read_count(file, "transfer");
        for (int k = 0; k < transfer_points; k++) begin
            transfer_level[k] = read_number(file, "transfer");
            transfer_sample[k] = read_number(file, "transfer");
        end

        expect_key(file, "end");
        $fclose(file);
    endtask

    // tables

    typedef enum {CAPACITANCE_GRID, LEVEL_GRID, CURRENT_GRID, TRANSFER_GRID} grid_t;

    function automatic real grid_point(grid_t grid, int k);
        case (grid)
            CAPACITANCE_GRID: return capacitance_level[k];
            LEVEL_GRID:       return level[k];
            CURRENT_GRID:     return current[k];
            default:          return transfer_level[k];
        endcase
    endfunction

    // the segment of an ascending or descending grid that holds x, or the end segment nearer to x
    function automatic int segment(grid_t grid, int points, real x);
        real first, last;
        for (int k = 0; k < points - 1; k++)
            if ((x - grid_point(grid, k)) * (x - grid_point(grid, k + 1)) <= 0.0)
                return k;
        first = grid_point(grid, 0);
        last = grid_point(grid, points - 1);
        return ((x - first) * (x - first) < (x - last) * (x - last)) ? 0 : points - 2;
    endfunction

    // place of x along segment k, kept within it unless the table is to be extrapolated
    function automatic real fraction(grid_t grid, int k, real x, bit extrapolate);
        real f;
        f = (x - grid_point(grid, k)) / (grid_point(grid, k + 1) - grid_point(grid, k));
        if (!extrapolate)
            f = (f < 0.0) ? 0.0 : (f > 1.0) ? 1.0 : f;
        return f;
    endfunction

    function automatic real table_value(grid_t grid, int k);
        case (grid)
            CAPACITANCE_GRID: return capacitance[k];
            default:          return transfer_sample[k];
        endcase
    endfunction

    // a one-dimensional table at x, linear between its points
    function automatic real interpolate(grid_t grid, int points, real x, bit extrapolate);
        int k;
        real f;
        if (points < 2)
            return table_value(grid, 0);
        k = segment(grid, points, x);
        f = fraction(grid, k, x, extrapolate);
        return table_value(grid, k) + f * (table_value(grid, k + 1) - table_value(grid, k));
    endfunction

    // injected current, bilinear in photocurrent and level, held at the tables' edges
    function automatic real injected(real iph, real v);
        int k, j;
        real f, g, low, high;
        k = 0;
        f = 0.0;
        if (levels > 1) begin
            k = segment(LEVEL_GRID, levels, v);
            f = fraction(LEVEL_GRID, k, v, 0);
        end
        j = segment(CURRENT_GRID, currents, iph);
        g = fraction(CURRENT_GRID, j, iph, 0);
        low = dark[k] + (efficiency[k][j] + g * (efficiency[k][j + 1] - efficiency[k][j])) * iph;
        if (levels < 2)
            return low;
        high = dark[k + 1] + (efficiency[k + 1][j] + g * (efficiency[k + 1][j + 1] - efficiency[k + 1][j])) * iph;
        return low + f * (high - low);
    endfunction

    // the row

    initial begin
        for (int p = 0; p < PIXELS; p++) begin
            integration[p] = $bitstoreal(64'h7FF8000000000000);
            drive(p, $bitstoreal(64'h7FF8000000000000));
        end
        read_parameters();

        forever begin
            #(STEP);
            for (int p = 0; p < PIXELS; p++) begin
                if (rst_b === 1'b0)
                    integration[p] = supply;
                else if (rst_b === 1'b1 && integration[p] == integration[p])
                    integration[p] -= injected(photocurrent(p), integration[p]) * STEP * 1.0e-9
                                      / interpolate(CAPACITANCE_GRID, capacitance_points, integration[p], 0);

                // the transfer is extrapolated along its end segments, since a reset level can lie just above the table
                if (dyrst === 1'b1)
                    drive(p, 0.0);
                else if (sel === 1'b1)
                    drive(p, interpolate(TRANSFER_GRID, transfer_points, integration[p], 1));
            end
        end
    end
endmodule
