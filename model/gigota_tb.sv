// =============================================================================
// gigota_tb.sv        settles the model at listed operating points
// =============================================================================
// Reads lines "name ibe code vd" from the file given by +points=PATH and
// prints "name = iout" once the output has settled at each.

`timescale 1ps / 1fs

module gigota_tb;

    localparam int SETTLE = 40000;          // ps, about 40 time constants of L

    real        vin, ibe, iout;
    logic [4:0] trim;
    string      path, name;
    int         file, count, code;
    real        vd;

    gigota dut (.vin(vin), .ibe(ibe), .trim(trim), .iout(iout));

    initial begin
        vin  = 0.0;
        ibe  = 50e-6;
        trim = 5'd12;
        if (!$value$plusargs("points=%s", path))
            $fatal(1, "gigota_tb: no +points=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "gigota_tb: cannot open %s", path);

        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f %d %f\n", name, ibe, code, vd);
            if (count != 4)
                $fatal(1, "gigota_tb: unreadable line in %s", path);
            trim = code[4:0];
            vin  = vd;
            #(SETTLE);
            $display("%0s = %.9e", name, iout);
        end
        $fclose(file);
        $finish;
    end

endmodule
