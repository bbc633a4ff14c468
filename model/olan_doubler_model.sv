// ------------------------------------------------------------------
// olan_doubler_model.sv  controller with the real-number analog model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module olan_doubler_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  logic [1:0] sel,
    output logic [9:0] code,
    output logic       valid
);

    logic       en_acq, en_p2, en_p4, en_lat, en_p13, en_p1, en_cross;
    logic       dp, dn;
    logic [1:0] sela;

    controller u_controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .dp       (dp),
        .dn       (dn),
        .sel      (sel),
        .en_acq   (en_acq),
        .en_p2    (en_p2),
        .en_p4    (en_p4),
        .en_lat   (en_lat),
        .en_p13   (en_p13),
        .en_p1    (en_p1),
        .en_cross (en_cross),
        .sela     (sela),
        .code     (code),
        .valid    (valid)
    );

    olan_doubler_analog u_analog (
        .clk      (clk),
        .vin      (vin),
        .en_acq   (en_acq),
        .en_p2    (en_p2),
        .en_p4    (en_p4),
        .en_lat   (en_lat),
        .en_p13   (en_p13),
        .en_p1    (en_p1),
        .en_cross (en_cross),
        .dp       (dp),
        .dn       (dn)
    );

endmodule
