`timescale 1ns/1ps
module shadow_register_tb;
    reg clk = 0;
    reg rst_n = 0;
    reg wr_en = 0;
    reg strobe = 0;
    reg [15:0] d = 16'h0000;
    wire [15:0] en_h, model_en_h;
    wire rst_h, valid_h, model_rst_h, model_valid_h;
    reg model_clk = 0;

    reg [8 * 512 - 1:0] sdf;
    real clk_to_strobe, strobe_to_clk, model_delay;
    realtime start;
    integer mismatches = 0;

    shadow_register netlist (.clk(clk), .rst_n(rst_n), .wr_en(wr_en), .d(d), .strobe(strobe),
        .en_h(en_h), .rst_h(rst_h), .valid_h(valid_h));
    shadow_register_model reference (.clk(model_clk), .rst_n(rst_n), .wr_en(wr_en), .d(d), .strobe(strobe),
        .en_h(model_en_h), .rst_h(model_rst_h), .valid_h(model_valid_h));

    // The reference model has no delays, so its clk edge is moved to the
    // middle of the window that the two limits leave open. Strobe at either
    // limit then falls on the side of the edge that the port table promises.
    always @(clk)
        model_clk <= #(model_delay) clk;

    task compare(input [8 * 32 - 1:0] step);
        begin
            if (en_h !== model_en_h) begin
                $display("mismatch at %.3f ns, %0s: en_h netlist %h reference %h", $realtime, step, en_h, model_en_h);
                mismatches = mismatches + 1;
            end
            if (rst_h !== model_rst_h) begin
                $display("mismatch at %.3f ns, %0s: rst_h netlist %b reference %b", $realtime, step, rst_h, model_rst_h);
                mismatches = mismatches + 1;
            end
            if (valid_h !== model_valid_h) begin
                $display("mismatch at %.3f ns, %0s: valid_h netlist %b reference %b", $realtime, step, valid_h, model_valid_h);
                mismatches = mismatches + 1;
            end
        end
    endtask

    // the two limit cases also hold both views to the word they must load
    task compare_word(input [8 * 32 - 1:0] step, input [15:0] word);
        begin
            compare(step);
            if (en_h !== word) begin
                $display("mismatch at %.3f ns, %0s: en_h netlist %h expected %h", $realtime, step, en_h, word);
                mismatches = mismatches + 1;
            end
            if (model_en_h !== word) begin
                $display("mismatch at %.3f ns, %0s: en_h reference %h expected %h", $realtime, step, model_en_h, word);
                mismatches = mismatches + 1;
            end
        end
    endtask

    task write(input [15:0] word);
        begin
            d = word;
            wr_en = 1;
            #2 clk = 1;
            #5 clk = 0;
            wr_en = 0;
            d = ~word;
            #8;
        end
    endtask

    task pulse_strobe;
        begin
            #2 strobe = 1;
            #5 strobe = 0;
            #8;
        end
    endtask

    initial begin
        if (!$value$plusargs("sdf=%s", sdf) || !$value$plusargs("clk_to_strobe=%f", clk_to_strobe)
                || !$value$plusargs("strobe_to_clk=%f", strobe_to_clk)) begin
            $display("shadow_register_tb: +sdf, +clk_to_strobe and +strobe_to_clk are needed");
            $finish;
        end
        $sdf_annotate(sdf, netlist);
        model_delay = (clk_to_strobe - strobe_to_clk) / 2;

        // reset
        #10 compare("reset");
        rst_n = 1;
        #10 compare("reset released");

        // first word, with valid_h set by its strobe
        write(16'h3c96);
        compare("staging loaded");
        #2 strobe = 1;
        start = $realtime;
        @(posedge valid_h) $display("strobe to valid_h %.3f ns", $realtime - start);
        #5 strobe = 0;
        #8 compare("first strobe");

        // a clk edge without wr_en keeps the staging word
        d = 16'hffff;
        #2 clk = 1;
        #5 clk = 0;
        #8 compare("clk without wr_en");

        // both registers hold unequal words
        write(16'ha55a);
        compare("unequal words");
        pulse_strobe;
        compare("second strobe");

        // strobe clk_to_strobe after a writing clk edge loads the new word
        d = 16'h5aa5;
        wr_en = 1;
        #2 clk = 1;
        #(clk_to_strobe) strobe = 1;
        #5 clk = 0;
        strobe = 0;
        wr_en = 0;
        #8 compare_word("strobe at clk_to_strobe", 16'h5aa5);

        // a writing clk edge strobe_to_clk after strobe leaves the old word
        write(16'h0ff0);
        compare("staging loaded again");
        d = 16'hf00f;
        wr_en = 1;
        #2;
        if (strobe_to_clk < 0) begin
            clk = 1;
            #(-strobe_to_clk) strobe = 1;
        end else begin
            strobe = 1;
            #(strobe_to_clk) clk = 1;
        end
        #5 clk = 0;
        strobe = 0;
        wr_en = 0;
        #8 compare_word("clk at strobe_to_clk", 16'h0ff0);
        pulse_strobe;
        compare_word("strobe after the limit case", 16'hf00f);

        // reset clears both registers and valid_h
        rst_n = 0;
        #10 compare("reset again");
        rst_n = 1;
        #10 compare("released again");
        pulse_strobe;
        compare("strobe after reset");

        if (mismatches == 0)
            $display("shadow_register_tb: PASS");
        else
            $display("shadow_register_tb: FAIL, %0d mismatches", mismatches);
        $finish;
    end
endmodule
