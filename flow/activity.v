// Activity dump for the power estimate

module activity;
    string path;

    initial
        if ($value$plusargs("vcd=%s", path)) begin
            $dumpfile(path);
            $dumpvars(0, correlator_tb.dut);
        end
endmodule
