module alec_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [18:0] drive
);

    logic [1:0]  reset_sync;
    logic [18:0] decoded;

    // reset asserted at once, released on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // thermometer nibble above the binary nibble
    assign decoded[3:0] = code[3:0];
    for (genvar k = 1; k <= 15; k++) begin : thermometer
        assign decoded[3 + k] = code[7:4] >= 4'(k);
    end

    always_ff @(posedge clk or negedge reset_sync[1]) begin
        if (!reset_sync[1]) drive <= '0;
        else                drive <= decoded;
    end

endmodule
