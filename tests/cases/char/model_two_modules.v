// =============================================================================
// model_two_modules.v : a model file holding two modules
// =============================================================================
module first (A, Y);
    assign Y = A;
endmodule
module second (A, Y);
    assign Y = !A;
endmodule
