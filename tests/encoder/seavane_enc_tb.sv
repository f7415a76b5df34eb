// Seavane encoder testbench

`timescale 1ns / 1ps

module seavane_enc_tb;

    localparam real Period = 20.0;
    localparam logic [6:0] MidScale = 7'b0001111;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:0] t = MidScale;
    logic [2:0] code;
    logic       over;
    logic       under;

    int checks = 0;
    int failures = 0;
    string label = "start";

    seavane_enc dut (
        .clk(clk),
        .rst_n(rst_n),
        .t(t),
        .code(code),
        .over(over),
        .under(under)
    );

    always #(Period / 2) clk = ~clk;

    // Reference: majority of each bit with its neighbours, counted rather than gated
    function automatic logic [6:0] majority(input logic [6:0] word);
        logic [6:0] result;
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            int votes;
            votes = word[bit_index];
            votes += (bit_index == 0) ? 1 : word[bit_index - 1];
            votes += (bit_index == 6) ? 0 : word[bit_index + 1];
            result[bit_index] = (votes >= 2);
        end
        return result;
    endfunction

    function automatic int ones(input logic [6:0] word);
        int count = 0;
        foreach (word[bit_index]) begin
            if (word[bit_index] === 1'b1) count++;
        end
        return count;
    endfunction

    function automatic int reference_code(input logic [6:0] word);
        return ones(majority(word));
    endfunction

    // Reference pipeline: the word held by the last rising edge, mid-scale in reset
    logic [6:0] held = MidScale;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) held <= MidScale;
        else held <= t;
    end

    // Compare the outputs with the reference
    task automatic compare(input string when);
        int expected;
        expected = reference_code(held);
        checks++;
        if (code !== 3'(expected) || over !== (expected == 7) || under !== (expected == 0)) begin
            failures++;
            $display("FAIL %s (%s): held %b, code %b over %b under %b, expected code %0d over %0b under %0b",
                     label, when, held, code, over, under, expected, expected == 7, expected == 0);
        end
    endtask

    // Check once a cycle, half a period after the registering edge
    always @(negedge clk) begin
        if (rst_n === 1'b1 || rst_n === 1'b0) compare("cycle");
    end

    // Apply one word for one cycle, between the rising edges
    task automatic apply(input logic [6:0] word, input string name);
        @(negedge clk);
        #1;
        label = name;
        t = word;
    endtask

    // Apply a named case whose code is typed in, and check the reference against it
    task automatic named(input string name, input logic [6:0] word, input int code_by_hand);
        checks++;
        if (reference_code(word) != code_by_hand) begin
            failures++;
            $display("FAIL %s: reference gives code %0d for %b, the case expects %0d",
                     name, reference_code(word), word, code_by_hand);
        end
        apply(word, name);
    endtask

    function automatic logic [6:0] thermometer(input int level);
        return 7'((1 << level) - 1);
    endfunction

    initial begin
        // Release reset in the first cycle
        #5 rst_n = 1'b1;

        // Sweep every word, upwards and then in a scrambled order
        $display("every word upwards");
        for (int word = 0; word < 128; word++) apply(7'(word), $sformatf("word %b", 7'(word)));
        $display("every word scrambled");
        for (int step = 0; step < 128; step++) begin
            logic [6:0] word;
            word = 7'((step * 37 + 11) % 128);
            apply(word, $sformatf("scrambled word %b", word));
        end

        // Thermometer levels up and down
        $display("thermometer levels");
        for (int level = 0; level <= 7; level++) apply(thermometer(level), $sformatf("level %0d", level));
        for (int level = 7; level >= 0; level--) apply(thermometer(level), $sformatf("level %0d", level));

        // Single bubbles inside the word, which the majority removes
        $display("single bubbles");
        named("zero inside the ones, level 5", 7'b0011011, 5);
        named("zero inside the ones, level 7", 7'b1110111, 7);
        named("zero in the first slice, level 4", 7'b0001110, 4);
        named("one inside the zeros, level 2", 7'b0100011, 2);
        named("one inside the zeros, level 0", 7'b0001000, 0);
        named("one inside the zeros, level 1", 7'b0010001, 1);
        named("one in the last slice, level 4", 7'b1001111, 4);

        // Single bubbles beside the edge, which the majority reads as the edge one step away
        named("zero below the top one, level 3", 7'b0000101, 2);
        named("zero below the top one, level 6", 7'b0101111, 5);
        named("one two above the edge, level 2", 7'b0001011, 3);

        // Double bubbles apart, each removed alone
        $display("double bubbles");
        named("two zeros apart inside the ones, level 7", 7'b1101101, 7);
        named("two ones apart inside the zeros, level 0", 7'b0100100, 0);
        named("a zero and a one apart, level 4", 7'b1001101, 4);

        // Double bubbles side by side, beyond a 3-input majority, which moves the edge
        named("two adjacent zeros inside the ones, level 5", 7'b0010011, 2);
        named("two adjacent zeros inside the ones, level 7", 7'b1100111, 5);
        named("two adjacent ones inside the zeros, level 1", 7'b0011001, 3);
        named("two adjacent ones inside the zeros, level 0", 7'b0110000, 2);

        // Both ends of the window
        $display("ends of the window");
        named("under the window", 7'b0000000, 0);
        named("first threshold", 7'b0000001, 1);
        named("lone one above the first slice", 7'b0000010, 1);
        named("lone zero in the first slice", 7'b1111110, 7);
        named("last threshold missing", 7'b0111111, 6);
        named("over the window", 7'b1111111, 7);
        named("lone one in the last slice", 7'b1000000, 0);
        named("zero below the last slice", 7'b1011111, 6);
        named("over after under", 7'b1111111, 7);
        named("under after over", 7'b0000000, 0);

        // Reset in the middle of a run, asserted and released between edges
        $display("reset in the middle of a run");
        apply(7'b0111111, "before reset");
        apply(7'b1111111, "before reset");
        @(posedge clk);
        #7 rst_n = 1'b0;
        label = "reset asserted";
        #1 compare("reset asserted");
        t = 7'b1111111;
        repeat (2) @(posedge clk);
        #1 compare("rising edge in reset");
        t = 7'b0000000;
        #8 rst_n = 1'b1;
        label = "reset released";
        #1 compare("reset released");
        for (int level = 0; level <= 7; level++) apply(thermometer(level), $sformatf("after reset, level %0d", level));

        // Flush the last word through the register
        apply(7'b0001111, "last");
        @(negedge clk);
        #1;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
