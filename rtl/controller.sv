// ------------------------------------------------------------------
// controller.sv  conversion sequencer and redundancy correction
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dp,
    input  logic       dn,
    input  logic [1:0] sel,
    output logic       en_acq,
    output logic       en_p2,
    output logic       en_p4,
    output logic       en_lat,
    output logic       en_p13,
    output logic       en_p1,
    output logic       en_cross,
    output logic [1:0] sela,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [5:0] RESET_CLOCK    = 6'd40;
    localparam logic [5:0] LAST_ACQ       = 6'd43;
    localparam logic [5:0] FIRST_CYCLE    = 6'd44;
    localparam logic [5:0] LAST_CYCLE     = 6'd61;
    localparam logic [5:0] TENTH_DECISION = 6'd62;
    localparam logic [5:0] LAST_DECISION  = 6'd63;

    logic [5:0]  clock_index;
    logic [5:0]  next_index;
    logic signed [11:0] partial;
    logic [1:0]  sel_meta, sel_sync;

    // ---------------------------------------------------------- frame decode
    function automatic logic in_acquisition(input logic [5:0] c);
        return (c >= TENTH_DECISION) || (c <= LAST_ACQ);
    endfunction

    // P1 and P2 fall in the even clocks of the doubling window
    function automatic logic in_transfer(input logic [5:0] c);
        return (c >= FIRST_CYCLE) && (c <= LAST_CYCLE) && !c[0];
    endfunction

    function automatic logic in_redistribution(input logic [5:0] c);
        return (c >= FIRST_CYCLE) && (c <= LAST_CYCLE) && c[0];
    endfunction

    function automatic logic signed [1:0] decision(input logic p, input logic n);
        if (p && n)
            return 2'sd1;
        else if (!p && !n)
            return -2'sd1;
        else
            return 2'sd0;
    endfunction

    assign next_index = clock_index + 6'd1;

    // ---------------------------------------------------------- frame count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            clock_index <= RESET_CLOCK;
        else
            clock_index <= next_index;
    end

    // ---------------------------------------------------------- phi2 enables
    // Launched on the rising edge for the clock that starts with it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_acq   <= 1'b1;
            en_p2    <= 1'b0;
            en_p4    <= 1'b0;
            en_lat   <= 1'b0;
            en_cross <= 1'b0;
        end else begin
            en_acq   <= in_acquisition(next_index);
            en_p2    <= in_transfer(next_index);
            en_p4    <= in_redistribution(next_index);
            en_lat   <= in_transfer(next_index) || (next_index == TENTH_DECISION);
            en_cross <= (next_index == FIRST_CYCLE + 6'd1);
        end
    end

    // ---------------------------------------------------------- phi1 enables
    // Launched on the falling edge for the phi1 of the next clock. Reset
    // leaves them as in acquisition, so OTA2 stays in reset on both phases.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_p13 <= 1'b1;
            en_p1  <= 1'b1;
        end else begin
            en_p13 <= 1'b1;
            en_p1  <= !in_redistribution(next_index);
        end
    end

    // ---------------------------------------------------------- decisions
    // d(k) is taken at the edge that starts P3, a whole phase after the latch
    // fired, so the switched and the recorded decision agree. The S/H takes
    // the first residue crossed, so every later decision is made on the
    // negated residue and is subtracted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            partial <= '0;
        end else if (next_index == FIRST_CYCLE + 6'd1) begin
            partial <= 12'(decision(dp, dn));
        end else if (in_redistribution(next_index) || next_index == LAST_DECISION) begin
            partial <= (partial <<< 1) - 12'(decision(dp, dn));
        end
    end

    // ---------------------------------------------------------- code output
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= (next_index == 6'd0);
            if (next_index == 6'd0)
                code <= 10'((partial + 12'sd1024) >>> 1);
        end
    end

    // ---------------------------------------------------------- test-bus select
    // SEL is asynchronous. The synchronizer is not reset, so a select set
    // during reset reaches the bus in the first frame's acquisition.
    always_ff @(posedge clk) begin
        sel_meta <= sel;
        sel_sync <= sel_meta;
    end

    // The bus moves only in acquisition, but neither in clock 62, whose phi1
    // still holds the tenth decision on Y1, nor in the last acquisition
    // clock, so no residue or sample in use is disturbed.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sela <= 2'b00;
        else if (in_acquisition(next_index) && next_index != LAST_ACQ
                && next_index != TENTH_DECISION)
            sela <= sel_sync;
    end

endmodule
