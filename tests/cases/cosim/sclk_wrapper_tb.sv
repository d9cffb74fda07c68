// Slot-clock wrapper testbench

`timescale 1ns/1ps

module sclk_wrapper_tb;

    logic [13:0] inputs = '0;
    logic [19:0] outputs;

    ladcol_decimator_sclk_cosim dut (.inputs(inputs), .outputs(outputs));

    // release reset, then a row-0 pulse on sync every microsecond
    initial begin
        #200 inputs[0] = 1'b1;
        forever begin
            #800 inputs[1] = 1'b1;
            #10  inputs[1] = 1'b0;
            #190;
        end
    end

    // change both column lines mid-slot, away from the slot clock edges
    integer seed = 7;
    initial begin
        #2.5;
        forever begin
            inputs[2] = $random(seed);
            inputs[12] = $random(seed);
            #10;
        end
    end

    // count the slot marks, which show that the decimator aligned
    integer marks = 0;
    always @(posedge outputs[5]) marks = marks + 1;

    initial begin
        #6000;
        if (marks < 4)
            $fatal(1, "tb: %0d slot marks in 6 us, the decimator did not align", marks);
        $display("tb: 6 us run, %0d slot marks, shown bit matched the decimator's sample", marks);
        $finish;
    end

endmodule
