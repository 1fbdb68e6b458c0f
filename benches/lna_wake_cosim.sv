// lna_wake for ngspice's d_cosim: vlnggen orders a module's ports its own way, so the
// testbench sees one input vector and one output vector, most significant bit first.
module lna_wake_cosim (
    input  logic [2:0] control,  // clk, rst_n, wake
    output logic [1:0] status    // en, ready
);

    lna_wake sequencer (
        .clk   (control[2]),
        .rst_n (control[1]),
        .wake  (control[0]),
        .en    (status[1]),
        .ready (status[0])
    );

endmodule
