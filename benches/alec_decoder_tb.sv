`timescale 1ns / 1ps

module alec_decoder_tb;

    localparam int HALF_PERIOD = 10;
    localparam int SAMPLE_DELAY = 2;
    localparam int CYCLE_LIMIT = 1500;
    localparam int REPORT_LIMIT = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  code = 8'h00;
    logic [18:0] drive;

    alec_decoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .drive (drive)
    );

    always #HALF_PERIOD clk = ~clk;

    // reference word
    function automatic logic [18:0] expected_drive(input logic [7:0] value);
        logic [18:0] word;
        int segments;
        word = '0;
        word[3:0] = value[3:0];
        segments = value[7:4];
        for (int segment = 1; segment <= segments; segment++)
            word[3 + segment] = 1'b1;
        return word;
    endfunction

    // reference synchroniser and output register
    logic [1:0]  model_sync;
    logic [18:0] model_drive;
    logic [7:0]  model_code;
    logic        model_live;

    always @(negedge rst_n) begin
        model_sync  = 2'b00;
        model_drive = '0;
        model_live  = 1'b0;
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            model_sync  = 2'b00;
            model_drive = '0;
            model_live  = 1'b0;
        end else begin
            if (model_sync[1]) begin
                model_drive = expected_drive(code);
                model_code  = code;
                model_live  = 1'b1;
            end
            model_sync = {model_sync[0], 1'b1};
        end
    end

    // bookkeeping
    int failures = 0;
    int cycles = 0;
    bit checked [256];

    function automatic void fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0d ns: %s", $time, message);
    endfunction

    function automatic int codes_checked();
        int count = 0;
        for (int value = 0; value < 256; value++)
            if (checked[value]) count++;
        return count;
    endfunction

    // compare after every active edge
    always @(posedge clk) begin
        #SAMPLE_DELAY;
        cycles++;
        if (drive !== model_drive)
            fail($sformatf("drive %b, model %b (code %0d, reset %b)", drive, model_drive, code, rst_n));
        if (model_live)
            checked[model_code] = 1'b1;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "bench ran past %0d cycles", CYCLE_LIMIT);
    end

    // reset pulse between edges
    // times count in ns from the preceding rising edge, and are kept clear of the sample point
    // and of the falling edge, where the code moves
    task automatic reset_pulse(input logic [7:0] value, input int assert_at, input int edges_held,
                               input int release_at);
        logic [18:0] word;
        word = expected_drive(value);

        @(negedge clk) code = value;
        @(posedge clk);
        #assert_at;
        if (drive !== word)
            fail($sformatf("code %0d not registered before reset", value));

        rst_n = 1'b0;
        #1;
        if (drive !== '0)
            fail($sformatf("drive %b one ns after reset asserted", drive));

        if (edges_held == 0) begin
            #(release_at - assert_at - 1);
        end else begin
            repeat (edges_held) @(posedge clk);
            #release_at;
        end
        rst_n = 1'b1;

        // two edges through the synchroniser, then the outputs load
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(posedge clk);
            #(SAMPLE_DELAY + 1);
            if (edge_count < 3 && drive !== '0)
                fail($sformatf("drive %b on edge %0d after release", drive, edge_count));
            if (edge_count == 3 && drive !== word)
                fail($sformatf("drive %b on edge 3 after release, expected %b", drive, word));
        end
    endtask

    // code orders
    logic [7:0] order [256];

    task automatic sweep(input int reset_at, input logic [7:0] reset_code, input int assert_at,
                         input int edges_held, input int release_at);
        for (int index = 0; index < 256; index++) begin
            if (index == reset_at)
                reset_pulse(reset_code, assert_at, edges_held, release_at);
            @(negedge clk) code = order[index];
        end
        @(negedge clk);
    endtask

    initial begin
        integer seed;
        int pick;
        logic [7:0] swap;

        // power-up reset
        #3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        for (int index = 0; index < 256; index++)
            order[index] = index;
        sweep(40, 8'hff, 5, 0, 8);
        reset_pulse(8'h10, 13, 0, 17);

        for (int index = 0; index < 256; index++)
            order[index] = 255 - index;
        sweep(100, 8'h01, 7, 1, 13);

        // two shuffles from one fixed seed
        seed = 1;
        for (int pass = 0; pass < 2; pass++) begin
            for (int index = 255; index > 0; index--) begin
                pick = $unsigned($random(seed)) % (index + 1);
                swap = order[index];
                order[index] = order[pick];
                order[pick] = swap;
            end
            if (pass == 0) sweep(64, 8'h5a, 17, 3, 5);
            else           sweep(211, 8'h80, 13, 2, 15);
        end

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked());
        $finish(0);
    end

endmodule
