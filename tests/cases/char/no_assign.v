// model whose output is never assigned
module sr16_bad_1 (input A, output Y);
endmodule
