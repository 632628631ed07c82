// Access sequencer for the 16x16 eDRAM macro, ten clock cycles per access.
module sequencer (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        write,
    input  logic [5:0]  address,
    input  logic [3:0]  data_in,
    input  logic        uncompensated,
    output logic [15:0] wl,             // global row lines
    output logic [3:0]  fx,             // word-line supply of each group
    output logic [3:0]  eq,
    output logic [3:0]  iso,
    output logic [3:0]  oc,
    output logic [3:0]  dwl_bl,
    output logic [3:0]  dwl_blb,
    output logic [3:0]  bias,
    output logic [3:0]  sense,
    output logic [3:0]  sep,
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
    // The row is kept encoded and decoded into the row lines' registers.
    logic [3:0] row;
    logic [3:0] group_select;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            row          <= 4'd0;
            group_select <= 4'd0;
            write_access <= 1'b0;
            compensate   <= 1'b0;
            write_data   <= 4'd0;
        end else if (accept) begin
            row          <= address[5:2];
            group_select <= 4'd1 << address[1:0];
            write_access <= write;
            compensate   <= !uncompensated;
            write_data   <= data_in;
        end
    end

    // PHASE DECODE
    // Every window starts at phase 1 or later, so the request registers
    // loaded on the accepting edge are already settled when they are used.
    logic equalize_window;
    logic offset_window;
    logic isolate_window;
    logic word_window;
    logic dummy_window;
    logic sense_window;
    logic separate_window;
    logic drive_window;
    logic strobe_window;

    always_comb begin
        equalize_window = busy_next && phase_next >= 4'd1 && phase_next <= 4'd8;
        offset_window   = busy_next && compensate && phase_next >= 4'd2 && phase_next <= 4'd3;
        isolate_window  = busy_next && compensate && phase_next >= 4'd1 && phase_next <= 4'd3;
        word_window     = busy_next && phase_next >= 4'd5 && phase_next <= 4'd7;
        dummy_window    = busy_next && phase_next >= 4'd4 && phase_next <= 4'd7;
        sense_window    = busy_next && phase_next >= 4'd6 && phase_next <= 4'd8;
        separate_window = busy_next && phase_next >= 4'd6 && phase_next <= 4'd7;
        drive_window    = busy_next && write_access && phase_next == 4'd7;
        strobe_window   = busy_next && !write_access && phase_next == 4'd7;
    end

    // GROUP LINES
    // Only the addressed group leaves the idle state. Both dummy cells stay
    // on their lines from the end of one access until the end of compensation,
    // so each holds its line's compensated level. Only the reference line's
    // dummy rises again with fx.
    logic [3:0] offset_group;
    logic [3:0] word_group;
    logic [3:0] dummy_group;
    logic [3:0] sense_group;

    always_comb begin
        offset_group   = offset_window ? group_select : 4'd0;
        word_group     = word_window ? group_select : 4'd0;
        dummy_group    = dummy_window ? group_select : 4'd0;
        sense_group    = sense_window ? group_select : 4'd0;
    end

    // RISING-EDGE OUTPUTS
    // The global row line takes the dummy window, so the row's sub-word
    // drivers are selected a cycle before fx rises. Both fall together.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wl           <= 16'd0;
            fx           <= 4'd0;
            oc           <= 4'd0;
            bias         <= 4'd0;
            dwl_bl       <= 4'hf;
            dwl_blb      <= 4'hf;
            sense        <= 4'd0;
            write_enable <= 1'b0;
            strobe       <= 1'b0;
        end else begin
            wl           <= dummy_window ? 16'd1 << row : 16'd0;
            fx           <= word_group;
            oc           <= offset_group;
            bias         <= offset_group;
            dwl_bl       <= ~dummy_group | (row[0] ? word_group : 4'd0);
            dwl_blb      <= ~dummy_group | (row[0] ? 4'd0 : word_group);
            sense        <= sense_group;
            write_enable <= drive_window;
            strobe       <= strobe_window;
        end
    end

    // FALLING-EDGE OUTPUTS
    // Each window is registered half a cycle early, once for all four groups,
    // so only the group gating sits in the half-cycle path. sep starts the
    // restore at 13 ns, half a cycle after sense and before the drivers alone
    // have pulled both lines down, and ends at 17 ns, after the word line has
    // closed on the restored level. csel opens the columns with sep, so a
    // zero's data line is pulled down during the restore, and strobe passes
    // it to the output from 14 ns as it settles.
    logic equalize_early;
    logic isolate_early;
    logic separate_early;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            equalize_early <= 1'b0;
            isolate_early  <= 1'b0;
            separate_early <= 1'b0;
        end else begin
            equalize_early <= equalize_window;
            isolate_early  <= isolate_window;
            separate_early <= separate_window;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            eq     <= 4'hf;
            iso    <= 4'hf;
            sep    <= 4'd0;
            csel   <= 4'd0;
        end else begin
            eq     <= equalize_early ? ~group_select : 4'hf;
            iso    <= isolate_early ? ~group_select : 4'hf;
            sep    <= separate_early ? group_select : 4'd0;
            csel   <= separate_early ? group_select : 4'd0;
        end
    end

endmodule
