// Access sequencer for the 16x16 eDRAM macro, ten clock cycles per access.
module sequencer (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        write,
    input  logic [5:0]  address,
    input  logic [3:0]  data_in,
    input  logic        uncompensated,
    output logic [15:0] wl,
    output logic        dwl_bl,
    output logic        dwl_blb,
    output logic        eq,
    output logic        iso,
    output logic        oc,
    output logic        bias,
    output logic        sense,
    output logic        sep,
    output logic [3:0]  csel,
    output logic        write_enable,
    output logic [3:0]  write_data,
    output logic        strobe,
    output logic        ready
);

    localparam logic [3:0] LAST_PHASE = 4'd9;

    // CONTROL STATE
    logic       busy;
    logic [3:0] phase;           // rising edges since the accepting one
    logic [3:0] row;
    logic [1:0] column;
    logic       write_access;
    logic       compensate;

    logic       accept;
    logic       busy_next;
    logic [3:0] phase_next;

    assign accept = enable && ready;

    always_comb begin
        busy_next  = busy && phase != LAST_PHASE;
        phase_next = phase + 4'd1;
        if (accept) begin
            busy_next  = 1'b1;
            phase_next = 4'd0;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy  <= 1'b0;
            phase <= 4'd0;
            ready <= 1'b1;
        end else begin
            busy  <= busy_next;
            phase <= busy_next ? phase_next : 4'd0;
            ready <= !busy_next || phase_next == LAST_PHASE;
        end
    end

    // CAPTURED REQUEST
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            row          <= 4'd0;
            column       <= 2'd0;
            write_access <= 1'b0;
            compensate   <= 1'b0;
            write_data   <= 4'd0;
        end else if (accept) begin
            row          <= address[5:2];
            column       <= address[1:0];
            write_access <= write;
            compensate   <= !uncompensated;
            write_data   <= data_in;
        end
    end

    // PHASE DECODE
    // Every window starts at phase 1 or later, so the request registers
    // loaded on the accepting edge are already settled when they are used.
    logic [15:0] row_select;
    logic [3:0]  column_select;
    logic        equalize_window;
    logic        offset_window;
    logic        isolate_window;
    logic        word_window;
    logic        dummy_window;
    logic        sense_window;
    logic        separate_window;
    logic        column_window;
    logic        drive_window;
    logic        strobe_window;

    always_comb begin
        row_select    = 16'd1 << row;
        column_select = 4'd1 << column;

        equalize_window = busy_next && phase_next >= 4'd1 && phase_next <= 4'd8;
        offset_window   = busy_next && compensate && phase_next >= 4'd2 && phase_next <= 4'd3;
        isolate_window  = busy_next && compensate && phase_next >= 4'd1 && phase_next <= 4'd3;
        word_window     = busy_next && phase_next >= 4'd5 && phase_next <= 4'd7;
        dummy_window    = busy_next && phase_next >= 4'd4 && phase_next <= 4'd7;
        sense_window    = busy_next && phase_next >= 4'd6 && phase_next <= 4'd8;
        separate_window = busy_next && phase_next >= 4'd7 && phase_next <= 4'd8;
        column_window   = busy_next && phase_next >= 4'd7 && phase_next <= 4'd8;
        drive_window    = busy_next && write_access && phase_next == 4'd7;
        strobe_window   = busy_next && !write_access && phase_next == 4'd7;
    end

    // RISING-EDGE OUTPUTS
    // Both dummy cells stay on their lines from the end of one access until
    // the end of compensation, so each holds its line's compensated level.
    // Only the reference line's dummy rises again with the word line.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            oc      <= 1'b0;
            bias    <= 1'b0;
            wl      <= 16'd0;
            dwl_bl  <= 1'b1;
            dwl_blb <= 1'b1;
            sense        <= 1'b0;
            sep          <= 1'b0;
            csel         <= 4'd0;
            write_enable <= 1'b0;
        end else begin
            oc      <= offset_window;
            bias    <= offset_window;
            wl      <= word_window ? row_select : 16'd0;
            dwl_bl  <= !dummy_window || (word_window && row[0]);
            dwl_blb <= !dummy_window || (word_window && !row[0]);
            sense        <= sense_window;
            sep          <= separate_window;
            csel         <= column_window ? column_select : 4'd0;
            write_enable <= drive_window;
        end
    end

    // FALLING-EDGE OUTPUTS
    // Each is computed a half cycle early in a rising-edge register and only
    // re-timed on the falling edge, so no logic sits in a half-cycle path.
    logic       eq_early;
    logic       iso_early;
    logic       strobe_early;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            eq_early     <= 1'b1;
            iso_early    <= 1'b1;
            strobe_early <= 1'b0;
        end else begin
            eq_early     <= !equalize_window;
            iso_early    <= !isolate_window;
            strobe_early <= strobe_window;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            eq     <= 1'b1;
            iso    <= 1'b1;
            strobe <= 1'b0;
        end else begin
            eq     <= eq_early;
            iso    <= iso_early;
            strobe <= strobe_early;
        end
    end

endmodule
