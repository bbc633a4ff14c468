// ------------------------------------------------------------------
// controller_reset.sv  unknown outputs of the controller after reset
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module controller_reset;

    localparam real PERIOD  = 250.0;
    localparam int  OUTPUTS = 20;

    // Every input starts unknown, as does every register of the controller.
    logic       clk;
    logic       rst_n;
    logic       dp;
    logic       dn;
    logic [1:0] sel;

    wire        en_acq, en_p2, en_p4, en_lat, en_p13, en_p1, en_cross;
    wire  [1:0] sela;
    wire  [9:0] code;
    wire        valid;

    controller dut (.*);

    // The same controller mapped to gates, where an unknown input is not
    // hidden by an if statement as it is in RTL.
    wire [OUTPUTS-1:0] gate_outputs;

    controller_gates gates (
        .clk      (clk),
        .rst_n    (rst_n),
        .dp       (dp),
        .dn       (dn),
        .sel      (sel),
        .en_acq   (gate_outputs[19]),
        .en_p2    (gate_outputs[18]),
        .en_p4    (gate_outputs[17]),
        .en_lat   (gate_outputs[16]),
        .en_p13   (gate_outputs[15]),
        .en_p1    (gate_outputs[14]),
        .en_cross (gate_outputs[13]),
        .sela     (gate_outputs[12:11]),
        .code     (gate_outputs[10:1]),
        .valid    (gate_outputs[0])
    );

    // ---------------------------------------------------------- output check
    wire [2*OUTPUTS-1:0] outputs = {gate_outputs, en_acq, en_p2, en_p4, en_lat, en_p13, en_p1,
                                    en_cross, sela, code, valid};

    function automatic string output_name(input int index);
        int bit_index;
        bit_index = index % OUTPUTS;
        return {(index < OUTPUTS) ? "" : "gates ", port_name(bit_index)};
    endfunction

    function automatic string port_name(input int bit_index);
        if (bit_index == 0)
            return "valid";
        else if (bit_index <= 10)
            return $sformatf("code[%0d]", bit_index - 1);
        else if (bit_index <= 12)
            return $sformatf("sela[%0d]", bit_index - 11);
        else
            case (bit_index)
                13: return "en_cross";
                14: return "en_p1";
                15: return "en_p13";
                16: return "en_lat";
                17: return "en_p4";
                18: return "en_p2";
                default: return "en_acq";
            endcase
    endfunction

    logic [2*OUTPUTS-1:0] seen_unknown = '0;
    logic                 checking     = 1'b0;
    int                   frame_index  = -1;
    string                phase_label  = "before reset";

    // Outputs are sampled every nanosecond, half a nanosecond off the
    // grid on which every clock and reset edge falls.
    initial begin
        #0.5;
        forever begin
            if (checking)
                for (int i = 0; i < 2 * OUTPUTS; i++)
                    if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen_unknown[i]) begin
                        seen_unknown[i] = 1'b1;
                        $display("unknown %s (%b) at %0.1f ns, clock %0d, %s",
                                 output_name(i), outputs[i], $realtime, frame_index, phase_label);
                    end
            #1;
        end
    end

    // ---------------------------------------------------------- frame count
    // The bench keeps its own count, which starts at clock 40 after reset.
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            frame_index <= 40;
        else if (frame_index >= 0)
            frame_index <= (frame_index + 1) % 64;

    // ---------------------------------------------------------- comparators
    // DP and DN come from SR latches that stay unknown until their first
    // strobe, which fires as phi1 ends in a clock whose en_lat is set.
    int decision_seed = 11;

    always @(negedge clk)
        if (en_lat === 1'b1) begin
            #5;
            {dp, dn} = 2'($random(decision_seed));
        end

    // ---------------------------------------------------------- stimulus
    task automatic wait_clock(input int index);
        do begin
            @(posedge clk);
            #0.1;
        end while (frame_index != index);
    endtask

    task automatic reset_in_clock(input int index, input real offset, input real hold);
        wait_clock(index);
        #(offset - 0.1);
        phase_label = $sformatf("reset asserted in clock %0d", frame_index);
        $display("reset at %0.1f ns, clock %0d", $realtime, frame_index);
        rst_n = 1'b0;
        #(hold);
        rst_n = 1'b1;
        phase_label = $sformatf("after reset in clock %0d", index);
        @(posedge valid);
    endtask

    initial begin
        // reset with the clock and every other input still unknown
        #100;
        rst_n    = 1'b0;
        checking = 1'b1;
        phase_label = "first reset";

        #100;
        sel = 2'b01;

        // Two rising edges inside reset flush the select synchronizer,
        // which has no reset.
        #100;
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none

        #(4 * PERIOD + 60);
        rst_n = 1'b1;
        phase_label = "after first reset";
        repeat (2) @(posedge valid);

        // resets inside the frame, at both phases of the clock
        sel = 2'b10;
        reset_in_clock(0, 10, 600);
        reset_in_clock(20, 130, 500);
        reset_in_clock(43, 200, 750);
        sel = 2'b11;
        reset_in_clock(44, 60, 500);
        reset_in_clock(45, 190, 300);
        reset_in_clock(47, 180, 500);
        reset_in_clock(53, 10, 100);
        reset_in_clock(61, 240, 500);
        sel = 2'b00;
        reset_in_clock(62, 10, 500);
        reset_in_clock(62, 140, 500);
        reset_in_clock(63, 60, 500);
        reset_in_clock(63, 200, 30);

        repeat (2) @(posedge valid);
        #(PERIOD);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

    // A hung bench must end without a figure.
    initial begin
        #1ms;
        $display("reset test did not finish");
        $fatal(1);
    end

endmodule
