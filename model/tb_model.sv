// ------------------------------------------------------------------
// tb_model.sv  ramp, sine and input-list runs of the model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_model;

    localparam real PERIOD = 250.0;
    localparam real PI     = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic [1:0] sel = 2'b00;
    logic [9:0] code;
    logic       valid;

    olan_doubler_model u_dut (
        .clk   (clk),
        .rst_n (rst_n),
        .vin   (vin),
        .sel   (sel),
        .code  (code),
        .valid (valid)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ---------------------------------------------------------- run settings
    string mode = "ramp";
    string record_path;
    string inputs_path;
    int    samples = 1024;
    int    cycles = 1;
    real   low = -0.81;
    real   high = 0.81;
    real   amplitude = 0.78;
    real   inputs [$];
    int    record_fd;

    // ---------------------------------------------------------- input of conversion k
    function automatic real input_of(input int k);
        if (mode == "ramp")
            return low + (high - low) * (k + 0.5) / samples;
        else if (mode == "sine")
            return amplitude * $sin(2.0 * PI * cycles * k / samples);
        else
            return inputs[k];
    endfunction

    initial begin
        int  fd, status;
        real value;

        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("low=%f", low));
        void'($value$plusargs("high=%f", high));
        void'($value$plusargs("amplitude=%f", amplitude));
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "tb_model: no +record=FILE");

        // input list, one voltage a line
        if (mode == "inputs") begin
            if (!$value$plusargs("inputs=%s", inputs_path))
                $fatal(1, "tb_model: mode inputs needs +inputs=FILE");
            fd = $fopen(inputs_path, "r");
            if (fd == 0)
                $fatal(1, "tb_model: cannot open %s", inputs_path);
            while ($fscanf(fd, "%f", value) == 1)
                inputs.push_back(value);
            $fclose(fd);
            samples = inputs.size();
            if (samples == 0)
                $fatal(1, "tb_model: no inputs in %s", inputs_path);
        end else if (mode != "ramp" && mode != "sine") begin
            $fatal(1, "tb_model: unknown mode %s", mode);
        end

        record_fd = $fopen(record_path, "w");
        if (record_fd == 0)
            $fatal(1, "tb_model: cannot write %s", record_path);
        if (mode == "ramp")
            $fdisplay(record_fd, "# record kind=ramp samples=%0d", samples);
        else if (mode == "sine")
            $fdisplay(record_fd, "# record kind=sine samples=%0d cycles=%0d", samples, cycles);

        // reset, then one conversion for each input
        vin = input_of(0);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    end

    // ---------------------------------------------------------- codes
    // The next input is applied once a code is out, 44 clocks before it
    // is sampled.
    int taken = 0;

    always @(negedge clk) begin
        if (rst_n && valid) begin
            if (mode == "inputs")
                $fdisplay(record_fd, "%.9f %.9f %0d", vin, u_dut.u_analog.residue_first, code);
            else
                $fdisplay(record_fd, "%0d", code);
            taken++;
            if (taken == samples) begin
                $fclose(record_fd);
                $finish;
            end
            vin = input_of(taken);
        end
    end

endmodule
