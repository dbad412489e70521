`timescale 1ns / 1ps

module alec_decoder_cosim (
    input  wire [9:0]  stimulus,
    output wire [18:0] drive
);

    alec_decoder decoder (
        .clk   (stimulus[9]),
        .rst_n (stimulus[8]),
        .code  (stimulus[7:0]),
        .drive (drive)
    );

endmodule
