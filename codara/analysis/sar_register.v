// SAR register

`timescale 1ns / 1ps

module sar_register (
    input sample,
    input latch,
    input outp,
    output reg [9:0] d
);
    reg [9:0] trial;

    // start on the MSB trial word
    initial begin
        d = 10'd512;
        trial = 10'd512;
    end

    // Load the MSB trial when track starts, so that it is in place long before sample falls
    always @(posedge sample or negedge latch) begin
        if (sample) begin
            d <= 10'd512;
            trial <= 10'd512;
        end else if (trial != 10'd0) begin
            d <= (outp ? d : d & ~trial) | (trial >> 1);
            trial <= trial >> 1;
        end
    end
endmodule
