// garbled model: an operator with no right side
module sr16_bad_1 (input A, output Y);
    assign Y = A &;
endmodule
