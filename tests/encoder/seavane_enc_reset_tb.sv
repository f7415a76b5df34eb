// Seavane encoder reset test

`timescale 1ns / 1ps

module seavane_enc_reset_tb;

    localparam real Period = 20.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [6:0] t;
    logic [2:0] code;
    logic       over;
    logic       under;

    int samples = 0;
    int unknown_samples = 0;
    logic [4:0] ever_unknown = '0;
    string phase = "start";

    seavane_enc dut (
        .clk(clk),
        .rst_n(rst_n),
        .t(t),
        .code(code),
        .over(over),
        .under(under)
    );

    always #(Period / 2) clk = ~clk;

    // Record every output bit that is x or z
    task automatic sample_outputs();
        logic [4:0] outputs;
        outputs = {code, over, under};
        samples++;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_samples++;
                ever_unknown[bit_index] = 1'b1;
            end
        end
        if ($isunknown(outputs)) begin
            $display("UNKNOWN %s at %0d ns: code %b over %b under %b", phase, $time, code, over, under);
        end
    endtask

    // Sample once a cycle and just after each change of reset
    always @(negedge clk) sample_outputs();

    initial begin
        // Hold reset from time zero with the thermometer word unknown
        $display("reset from time zero, word unknown");
        phase = "reset from time zero";
        rst_n = 1'b0;
        t = 'x;
        #1 sample_outputs();
        repeat (4) @(posedge clk);

        // Drive a word and release reset between edges
        $display("release");
        #4 t = 7'b0000111;
        #2 rst_n = 1'b1;
        phase = "after release";
        #1 sample_outputs();
        for (int level = 0; level <= 7; level++) begin
            @(negedge clk);
            #1 t = 7'((1 << level) - 1);
        end
        repeat (2) @(posedge clk);

        // Assert reset again, with the word going unknown and high impedance
        $display("second reset, word unknown");
        #3 rst_n = 1'b0;
        phase = "second reset";
        #1 sample_outputs();
        t = 7'bxxxzzzx;
        repeat (3) @(posedge clk);
        #5 t = 7'b1111111;
        #2 rst_n = 1'b1;
        phase = "after second release";
        #1 sample_outputs();
        repeat (4) @(posedge clk);
        @(negedge clk);
        #1;

        $display("samples = %0d", samples);
        $display("unknown_samples = %0d", unknown_samples);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
