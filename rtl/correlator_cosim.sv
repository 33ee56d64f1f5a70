// Correlator in ngspice's d_cosim

`timescale 1ns / 1ps

module correlator_cosim (
    input  logic [22:0] inputs,
    output logic [1:0]  outputs
);

    logic [22:0] held;

    // Keep the last defined level of each input
    // The block also runs at time zero, so an input that never changes is still taken.
    // adc_bridge gives an unknown level while an edge is between its thresholds, and the step
    // from 0 to x already counts as a rising clock edge, so a slow edge would clock twice.
    always_latch
        for (int i = 0; i < 23; i++)
            if (inputs[i] === 1'b0 || inputs[i] === 1'b1) held[i] = inputs[i];

    correlator core (
        .clk(held[22]), .dout(held[21]), .en(held[20]), .corr_en(held[19]), .test_en(held[18]),
        .pat(held[17:2]), .err(held[1:0]), .wake(outputs[1]), .clk_mon(outputs[0])
    );

endmodule
