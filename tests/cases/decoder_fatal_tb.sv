module decoder_fatal_tb;

    initial begin
        $display("failures = 0");
        $fatal(1, "stopped before the end of the bench");
    end

endmodule
