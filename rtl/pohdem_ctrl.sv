// Pohdem mode-1 control

`timescale 1ns / 1ps

module pohdem_ctrl (
    input  logic clk,
    input  logic acq,
    input  logic data,
    input  logic mode,
    output logic arm,
    output logic sync,
    output logic sdata,
    output logic dclk
);

    // Phase in hundredths of a bit, advanced 3 a clock: 33.33 clocks a bit at 4 MHz
    localparam logic [7:0] PHASE_STEP = 8'd3;
    localparam logic [7:0] PHASE_WRAP = 8'd100;
    localparam logic [6:0] PHASE_HALF = 7'd50;

    // Interval windows: one bit ±20 %, whole bits ±25 %
    localparam logic [6:0] ONE_BIT_EARLY = 7'd80;
    localparam logic [6:0] ONE_BIT_LATE = 7'd20;
    localparam logic [6:0] WHOLE_LATE = 7'd25;
    localparam logic [6:0] WHOLE_EARLY = 7'd75;

    localparam logic [1:0] PREAMBLE_INTERVALS = 2'd3;
    localparam logic [1:0] FILTER_CLOCKS = 2'd3;
    localparam logic [5:0] WATCHDOG_CENTRES = 6'd2;
    localparam logic [5:0] TIMEOUT_CENTRES = 6'd32;

    // Sequencer times in 4 MHz clocks
    localparam logic [6:0] START_CLOCKS = 7'd25;
    localparam logic [6:0] PULSE_CLOCKS = 7'd12;
    localparam logic [6:0] HOLDOFF_CLOCKS = 7'd67;

    // Release reset
    // The release runs on clk, so a level of acq that was never an edge (acq low from time
    // zero) still resets the logic at the first clock edge. The divider starts two clk
    // periods after the release, so no clk_div edge meets a releasing reset.
    logic [1:0] release_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge acq)
        if (!acq) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // Divide by four
    // The flow puts its generated clock on the buffer after divider[1], so nothing else
    // may drive clk_div.
    logic [1:0] divider;
    logic clk_div;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) divider <= 2'b00;
        else divider <= {divider[0], ~divider[1]};

    assign clk_div = divider[1];

    // Synchronise and filter data
    logic [1:0] data_sync;
    logic [1:0] filter_count;
    logic level;
    logic data_edge;

    assign data_edge = (data_sync[1] != level) && (filter_count == FILTER_CLOCKS - 2'd1);

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            data_sync <= 2'b00;
            filter_count <= 2'd0;
            level <= 1'b0;
        end else begin
            data_sync <= {data_sync[0], data};
            if (data_sync[1] == level) filter_count <= 2'd0;
            else if (data_edge) begin
                filter_count <= 2'd0;
                level <= data_sync[1];
            end else filter_count <= filter_count + 2'd1;
        end

    // Synchronise mode
    logic [2:0] mode_sync;
    logic mode_rise;

    assign mode_rise = mode_sync[1] && !mode_sync[2];

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) mode_sync <= 3'b000;
        else mode_sync <= {mode_sync[1:0], mode};

    // Hold the sequencer state
    logic holdoff;
    logic [6:0] sequence_count;

    // Recover the bit clock
    logic [6:0] phase;
    logic [5:0] centres;
    logic edge_used;
    logic edge_early;
    logic [6:0] pull;
    logic [6:0] phase_base;
    logic [7:0] phase_stepped;
    logic [6:0] phase_next;
    logic centre;
    logic boundary;

    // Ignore edges while armed
    // The holders follow demod while arm is high, so DATA can chatter. A mode pulse with
    // sync high starts at a bit centre, and the bit clock runs free through it.
    assign edge_used = data_edge && !arm;
    assign edge_early = phase >= PHASE_HALF;

    // Pull the phase toward the edge, fully until sync and by a quarter after it
    assign pull = edge_early ? (7'(PHASE_WRAP) - phase) >> 2 : phase >> 2;
    assign phase_base = !edge_used ? phase
        : !sync ? 7'd0
        : edge_early ? phase + pull
        : phase - pull;
    assign phase_stepped = {1'b0, phase_base} + PHASE_STEP;
    assign boundary = phase_stepped >= PHASE_WRAP;
    assign phase_next = boundary ? 7'(phase_stepped - PHASE_WRAP) : phase_stepped[6:0];
    assign centre = phase_base < PHASE_HALF && phase_stepped >= {1'b0, PHASE_HALF};

    // Judge intervals
    logic started;
    logic [1:0] good_count;
    logic [2:0] bad_history;
    logic one_bit;
    logic off_grid;
    logic [2:0] bad_total;
    logic interval_bad;
    logic gain;
    logic lose;

    assign one_bit = centres == 6'd1 && (phase >= ONE_BIT_EARLY || phase <= ONE_BIT_LATE);
    assign off_grid = phase > WHOLE_LATE && phase < WHOLE_EARLY;
    assign bad_total = {2'b00, bad_history[0]} + {2'b00, bad_history[1]} + {2'b00, bad_history[2]}
        + {2'b00, off_grid};
    assign interval_bad = edge_used && !sync && started && !one_bit;
    assign gain = edge_used && !sync && started && one_bit
        && good_count == PREAMBLE_INTERVALS - 2'd1;
    assign lose = sync && ((edge_used && bad_total >= 3'd2)
        || (centre && centres == TIMEOUT_CENTRES));

    // Request arm pulses
    logic stuck;
    logic pulse_request;
    logic mode_pending;
    logic mode_start;
    logic pulse_start;

    assign stuck = centres >= WATCHDOG_CENTRES;
    assign pulse_request = !sync && !arm && !holdoff && (stuck || interval_bad);
    assign mode_start = (mode_rise || mode_pending) && (!sync || centre);
    assign pulse_start = (pulse_request || mode_start) && !(arm && sequence_count >= PULSE_CLOCKS);

    // Time arm and its hold-off
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            arm <= 1'b1;
            holdoff <= 1'b0;
            sequence_count <= START_CLOCKS - 7'd1;
            mode_pending <= 1'b0;
        end else begin
            if (mode_start) mode_pending <= 1'b0;
            else if (mode_rise) mode_pending <= 1'b1;

            if (pulse_start) begin
                arm <= 1'b1;
                holdoff <= 1'b0;
                sequence_count <= PULSE_CLOCKS - 7'd1;
            end else if (sequence_count != 7'd0) sequence_count <= sequence_count - 7'd1;
            else if (arm) begin
                arm <= 1'b0;
                holdoff <= 1'b1;
                sequence_count <= HOLDOFF_CLOCKS - 7'd1;
            end else holdoff <= 1'b0;
        end

    // Advance the bit clock and find the preamble
    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            phase <= 7'd0;
            centres <= 6'd0;
            started <= 1'b0;
            good_count <= 2'd0;
            bad_history <= 3'b000;
            sync <= 1'b0;
        end else if (arm && !sync) begin
            phase <= 7'd0;
            centres <= 6'd0;
            started <= 1'b0;
            good_count <= 2'd0;
        end else begin
            phase <= phase_next;

            if (edge_used) centres <= 6'd0;
            else if (centre && centres != 6'h3f) centres <= centres + 6'd1;

            if (lose) begin
                sync <= 1'b0;
                started <= 1'b0;
                good_count <= 2'd0;
            end else if (gain) begin
                sync <= 1'b1;
                good_count <= 2'd0;
                bad_history <= 3'b000;
            end else if (edge_used && sync) bad_history <= {bad_history[1:0], off_grid};
            else if (edge_used) begin
                started <= 1'b1;
                if (!started || !one_bit) good_count <= 2'd0;
                else good_count <= good_count + 2'd1;
            end
        end

    // Sample at the centre and show the sample after the boundary
    // sdata moves one clock after the boundary, so it never changes on dclk's falling edge.
    // Sampling goes on without sync, and sdata takes the last sample as sync rises, so the
    // first dclk rise after sync hands over the bit before it as every later one does.
    logic sample;

    always_ff @(posedge clk_div or negedge reset_n)
        if (!reset_n) begin
            sample <= 1'b0;
            sdata <= 1'b0;
            dclk <= 1'b0;
        end else if (!sync || lose) begin
            if (centre) sample <= level;
            sdata <= gain ? sample : 1'b0;
            dclk <= 1'b0;
        end else begin
            if (centre) begin
                sample <= level;
                dclk <= 1'b1;
            end else if (boundary) dclk <= 1'b0;
            if (phase < 7'(PHASE_STEP)) sdata <= sample;
        end

endmodule
