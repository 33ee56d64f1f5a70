// Wake-pattern correlator

module correlator (
    input  logic        clk,
    input  logic        en,
    input  logic        corr_en,
    input  logic        test_en,
    input  logic        dout,
    input  logic [15:0] pat,
    input  logic [1:0]  err,
    output logic        wake,
    output logic        clk_mon
);

    // The phase counts down to a due sample at zero and wraps from 0 to 7, so a run's later
    // samples follow every 8 clocks. The first sample comes 5 clocks after a rising edge and
    // 2 after a falling one, because dout's falling edge lags by the pulse stretch.
    localparam logic [2:0] AFTER_RISE = 3'd4;
    localparam logic [2:0] AFTER_FALL = 3'd1;
    localparam logic [2:0] FREE_RUN = 3'd7;

    logic        enabled;
    logic [1:0]  reset_chain;
    logic        reset_n;
    logic [2:0]  data;
    logic        level;
    logic        toggled;
    logic [2:0]  phase;
    logic        take;
    logic [4:0]  taken;
    logic [15:0] bits;
    logic [15:0] next_bits;
    logic [4:0]  distance;
    logic [3:0]  divider;

    // Reset, asserted at once and released through two flops
    assign enabled = en & corr_en;

    always_ff @(posedge clk or negedge enabled)
        if (!enabled) reset_chain <= 2'b00;
        else          reset_chain <= {reset_chain[0], 1'b1};

    assign reset_n = reset_chain[1];

    // dout synchroniser and the level before it
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) data <= 3'b000;
        else          data <= {data[1:0], dout};

    assign level = data[1];
    assign toggled = data[1] ^ data[2];

    // Sample phase, restarted by every edge
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)     phase <= FREE_RUN;
        else if (toggled) phase <= level ? AFTER_RISE : AFTER_FALL;
        else              phase <= phase - 3'd1;

    // An edge on the clock of a due sample wins.
    assign take = (phase == 3'd0) && !toggled;

    // Shift register and the count of samples, held at 16
    assign next_bits = {bits[14:0], level};

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            bits  <= 16'h0000;
            taken <= 5'd0;
        end else if (take) begin
            bits <= next_bits;
            if (!taken[4]) taken <= taken + 5'd1;
        end

    // Distance of the new register from the pattern
    always_comb begin
        distance = 5'd0;
        for (int i = 0; i < 16; i++)
            distance = distance + {4'd0, next_bits[i] ^ pat[i]};
    end

    // Wake, held until the reset
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) wake <= 1'b0;
        else if (take && (taken >= 5'd15) && (distance <= {3'd0, err})) wake <= 1'b1;

    // Clock monitor for the tester, clk divided by 16
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)     divider <= 4'd0;
        else if (test_en) divider <= divider + 4'd1;
        else              divider <= 4'd0;

    assign clk_mon = divider[3] & test_en;

endmodule
