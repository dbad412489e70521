`timescale 1ns / 1ps

module alec_decoder_reset_tb;

    localparam int HALF_PERIOD = 10;

    logic        clk;
    logic        rst_n;
    logic [7:0]  code;
    logic [18:0] drive;
    logic [18:0] unknown = '0;

    alec_decoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .drive (drive)
    );

    task automatic sample();
        for (int bit_index = 0; bit_index < 19; bit_index++)
            if (drive[bit_index] === 1'bx || drive[bit_index] === 1'bz)
                unknown[bit_index] = 1'b1;
    endtask

    task automatic cycle();
        #HALF_PERIOD clk = 1'b1;
        #HALF_PERIOD clk = 1'b0;
        sample();
    endtask

    initial begin
        // power-up, clock idle, reset not yet asserted
        clk = 1'b0;
        rst_n = 1'b1;
        code = 8'h00;
        #50;

        // an initial value in the RTL would hide the power-up state
        if (drive !== 'x)
            $fatal(1, "drive %b before reset, where every bit should be unknown", drive);

        rst_n = 1'b0;
        #1 sample();
        #200 sample();

        // clock running under reset, then released between edges
        repeat (4) cycle();
        #5 rst_n = 1'b1;
        code = 8'hff;
        repeat (4) cycle();

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
