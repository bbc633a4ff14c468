// ------------------------------------------------------------------
// olan_doubler_analog.sv  real-number S/H, doubler and comparators
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module olan_doubler_analog (
    input  logic clk,
    input  real  vin,
    input  logic en_acq,
    input  logic en_p2,
    input  logic en_p4,
    input  logic en_lat,
    input  logic en_p13,
    input  logic en_p1,
    input  logic en_cross,
    output logic dp,
    output logic dn
);

    localparam int MAX_POINTS = 32;

    // ---------------------------------------------------------- parameters
    // Defaults give the ideal converter, and +params=FILE overrides them.
    real  vref                    = 0.8;
    real  threshold_high          = 0.2;
    real  threshold_low           = -0.2;
    real  ninth_shift             = 0.0;
    real  sh_gain                 = 1.0;
    real  sh_offset               = 0.0;
    real  doubling_gain           = 1.0;
    real  loop_offset             = 0.0;
    real  feedback_sh             = 1.0;
    real  feedback_mx2            = 1.0;
    real  tau_sh                  = 0.0;
    real  tau_mx2                 = 0.0;
    real  slew_sh                 = 0.0;
    real  slew_mx2                = 0.0;
    real  phase_time              = 0.0;
    real  noise_track             = 0.0;
    real  noise_p1                = 0.0;
    real  noise_p3                = 0.0;
    real  noise_p2                = 0.0;
    real  noise_p4                = 0.0;
    real  gain_level[MAX_POINTS];
    real  gain_value[MAX_POINTS];
    real  gain_inverse[MAX_POINTS];
    real  gain_step               = 1.0;
    int   gain_points             = 0;
    real  inverse_mid             = 0.0;
    int   seed                    = 1;

    // ---------------------------------------------------------- state
    // y1 is the S/H output and y2 the doubler output, both differential.
    // From the first P4 on, y1 holds the negated residue.
    // residue_first is the residue after the first doubling of a frame.
    real  y1                      = 0.0;
    real  y2                      = 0.0;
    real  residue_first           = 0.0;
    real  cs_first                = 0.0;
    real  cs_second               = 0.0;
    real  cf_charge               = 0.0;
    int   decision_count          = 0;
    logic first_pending           = 1'b0;
    logic input_pending           = 1'b0;
    real  acquired                = 0.0;
    logic phase_acq, phase_p2, phase_p4, phase_lat, phase_cross;
    logic phase_p13, phase_p1;

    // ---------------------------------------------------------- parameter file
    function automatic void read_parameters(input string path);
        int    fd, status, character;
        string key;
        real   value, level;
        logic  has_feedback_sh, has_feedback_mx2, has_phase_time;

        has_feedback_sh  = 1'b0;
        has_feedback_mx2 = 1'b0;
        has_phase_time   = 1'b0;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "olan_doubler_model: cannot open parameter file %s", path);

        while (!$feof(fd)) begin
            status = $fscanf(fd, "%s", key);
            if (status != 1)
                break;

            // comment lines
            if (key[0] == "#") begin
                character = $fgetc(fd);
                while (character != "\n" && character != -1)
                    character = $fgetc(fd);
                continue;
            end

            // table rows take a level and a value
            if (key == "ota_gain") begin
                status = $fscanf(fd, "%f %f", level, value);
                if (status != 2 || gain_points >= MAX_POINTS)
                    $fatal(1, "olan_doubler_model: bad ota_gain row in %s", path);
                gain_level[gain_points] = level;
                gain_value[gain_points] = value;
                gain_points++;
                continue;
            end

            status = $fscanf(fd, "%f", value);
            if (status != 1)
                $fatal(1, "olan_doubler_model: no value for %s in %s", key, path);
            if (key == "vref")                  vref = value;
            else if (key == "threshold_high")   threshold_high = value;
            else if (key == "threshold_low")    threshold_low = value;
            else if (key == "ninth_shift")      ninth_shift = value;
            else if (key == "sh_gain")          sh_gain = value;
            else if (key == "sh_offset")        sh_offset = value;
            else if (key == "doubling_gain")    doubling_gain = value;
            else if (key == "loop_offset")      loop_offset = value;
            else if (key == "feedback_sh")      begin feedback_sh = value; has_feedback_sh = 1'b1; end
            else if (key == "feedback_mx2")     begin feedback_mx2 = value; has_feedback_mx2 = 1'b1; end
            else if (key == "tau_sh")           tau_sh = value;
            else if (key == "tau_mx2")          tau_mx2 = value;
            else if (key == "slew_sh")          slew_sh = value;
            else if (key == "slew_mx2")         slew_mx2 = value;
            else if (key == "phase_time")       begin phase_time = value; has_phase_time = 1'b1; end
            else if (key == "noise_track")      noise_track = value;
            else if (key == "noise_p1")         noise_p1 = value;
            else if (key == "noise_p3")         noise_p3 = value;
            else if (key == "noise_p2")         noise_p2 = value;
            else if (key == "noise_p4")         noise_p4 = value;
            else
                $fatal(1, "olan_doubler_model: unknown parameter %s in %s", key, path);
        end
        $fclose(fd);

        // settling and the gain table need the networks and the phase time
        if ((tau_sh > 0.0 || tau_mx2 > 0.0) && !(has_phase_time && phase_time > 0.0))
            $fatal(1, "olan_doubler_model: time constants without a phase_time in %s", path);
        if ((tau_sh > 0.0 || tau_mx2 > 0.0 || gain_points > 0)
                && !(has_feedback_sh && has_feedback_mx2 && feedback_sh > 0.0 && feedback_mx2 > 0.0))
            $fatal(1, "olan_doubler_model: feedback_sh and feedback_mx2 missing in %s", path);

        if (gain_points == 1)
            $fatal(1, "olan_doubler_model: ota_gain needs at least two rows");
        if (gain_points > 1) begin
            gain_step = (gain_level[gain_points - 1] - gain_level[0]) / (gain_points - 1);
            for (int i = 0; i < gain_points; i++) begin
                if (gain_step <= 0.0 || gain_value[i] <= 0.0
                        || $abs(gain_level[i] - gain_level[0] - i * gain_step) > 1e-3 * gain_step)
                    $fatal(1, "olan_doubler_model: ota_gain rows must rise in even steps with positive gain");
                gain_inverse[i] = 1.0 / gain_value[i];
            end
        end
    endfunction

    initial begin
        string path;
        if ($value$plusargs("params=%s", path))
            read_parameters(path);
        inverse_mid = inverse_gain(0.0);
        void'($value$plusargs("seed=%d", seed));
    end

    // ---------------------------------------------------------- OTA
    // Inverse open-loop gain at a differential output level, by linear
    // interpolation in the table, whose levels are evenly spaced so the
    // row is found without a search. Without a table the gain is infinite.
    function automatic real inverse_gain(input real level);
        real position, share;
        int  row;
        if (gain_points == 0)
            return 0.0;
        position = (level - gain_level[0]) / gain_step;
        if (position <= 0.0)
            return gain_inverse[0];
        if (position >= gain_points - 1)
            return gain_inverse[gain_points - 1];
        row = int'($floor(position));
        share = position - row;
        return gain_inverse[row] + share * (gain_inverse[row + 1] - gain_inverse[row]);
    endfunction

    // Output after one phase that starts from the reset level: slewing
    // at the slew rate until the step is within the linear range, then
    // exponential settling for the rest of the phase.
    function automatic real settle(input real target, input real tau, input real slew);
        real step, linear, remaining, error;
        if (tau <= 0.0)
            return target;
        step = (target < 0.0) ? -target : target;
        linear = slew * tau;
        if (slew > 0.0 && step > linear) begin
            remaining = phase_time - (step - linear) / slew;
            if (remaining < 0.0)
                remaining = 0.0;
            error = linear * $exp(-remaining / tau);
        end else begin
            error = step * $exp(-phase_time / tau);
        end
        return (target < 0.0) ? target + error : target - error;
    endfunction

    // Gain at a level relative to mid-scale, where the measured gains
    // already hold the finite-gain error.
    function automatic real level_factor(input real level, input real feedback);
        return 1.0 - (inverse_gain(level) - inverse_mid) / feedback;
    endfunction

    // ---------------------------------------------------------- noise
    function automatic real gaussian(input real sigma);
        if (sigma <= 0.0)
            return 0.0;
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ---------------------------------------------------------- S/H
    function automatic real hold(input real level);
        real held;
        held = settle(level, tau_sh, slew_sh);
        return sh_gain * held * level_factor(held, feedback_sh) + sh_offset;
    endfunction

    // ---------------------------------------------------------- phi1 end
    // Cs takes Y1 in P1 and P3, and the comparators latch on Y1 after phi1.
    // Cs also follows Y1 in every phi1 of acquisition, which no residue
    // sees, so only a P1 that a P2 follows is taken.
    always @(negedge clk) begin
        if (input_pending && phase_p13 && en_p2) begin
            y1 = hold(acquired + gaussian(noise_track));
            input_pending = 1'b0;
        end

        if (phase_p13 && phase_p1 && en_p2)
            cs_first = y1 + gaussian(noise_p1);
        else if (phase_p13 && !phase_p1)
            cs_second = y1 + gaussian(noise_p3);

        phase_acq   = en_acq;
        phase_p2    = en_p2;
        phase_p4    = en_p4;
        phase_lat   = en_lat;
        phase_cross = en_cross;

        if (phase_lat) begin
            decision_count++;
            dp = (y1 > threshold_high + ((decision_count == 9) ? ninth_shift : 0.0));
            dn = (y1 > threshold_low);
        end
    end

    // ---------------------------------------------------------- phi2 end
    always @(posedge clk) begin
        real transfer, sum, sample;
        int  d;

        d = (dp && dn) ? 1 : ((!dp && !dn) ? -1 : 0);

        // Acquisition: the S/H follows the input in every clock of the
        // window, and only the last sample is held. Y1 shows it at once to
        // first order, and the full hold with its noise is formed once, at
        // the end of the first P1, to keep the run short.
        if (phase_acq) begin
            acquired = vin;
            input_pending = 1'b1;
            y1 = sh_gain * vin + sh_offset;
            decision_count = 0;
            first_pending = 1'b1;
        end

        // P2: Cf takes the charge of Cs less the reference
        if (phase_p2) begin
            transfer = cs_first - d * vref;
            cf_charge = settle(transfer, tau_mx2, slew_mx2)
                * (1.0 - (1.0 / feedback_mx2 - 1.0) * (inverse_gain(transfer) - inverse_mid))
                + gaussian(noise_p2);
            y2 = cf_charge;
        end

        // P4: Cs flipped to the output takes back Cf's charge, and the
        // S/H samples the residue, crossed in the first doubling
        if (phase_p4) begin
            sum = settle(cs_second + cf_charge, tau_mx2, slew_mx2);
            y2 = doubling_gain * sum * level_factor(sum, feedback_mx2) + loop_offset;
            if (first_pending) begin
                residue_first = y2;
                first_pending = 1'b0;
            end
            sample = y2 + gaussian(noise_p4);
            y1 = hold(phase_cross ? -sample : sample);
        end

        phase_p13 = en_p13;
        phase_p1  = en_p1;
    end

    initial begin
        dp = 1'b0;
        dn = 1'b0;
        phase_acq   = 1'b0;
        phase_p2    = 1'b0;
        phase_p4    = 1'b0;
        phase_lat   = 1'b0;
        phase_cross = 1'b0;
        phase_p13   = 1'b0;
        phase_p1    = 1'b0;
    end

endmodule
