// Testbench comparing every sequencer output edge with the access timing table.
`timescale 1ns/1ps

module sequencer_timing_tb;

    localparam int FIELDS       = 14;
    localparam int MAX_EVENTS   = 1024;
    localparam int MAX_ACCESSES = 8;

    localparam int WL           = 0;
    localparam int DWL_BL       = 1;
    localparam int DWL_BLB      = 2;
    localparam int EQ           = 3;
    localparam int ISO          = 4;
    localparam int OC           = 5;
    localparam int BIAS         = 6;
    localparam int SENSE        = 7;
    localparam int SEP          = 8;
    localparam int CSEL         = 9;
    localparam int WRITE_ENABLE = 10;
    localparam int WRITE_DATA   = 11;
    localparam int STROBE       = 12;
    localparam int READY        = 13;

    // DEVICE UNDER TEST
    logic        clk     = 1'b1;   // rising edges on even ns
    logic        reset_n = 1'b1;
    logic        enable;
    logic        write;
    logic [5:0]  address;
    logic [3:0]  data_in;
    logic        uncompensated;
    logic [15:0] wl;
    logic        dwl_bl;
    logic        dwl_blb;
    logic        eq;
    logic        iso;
    logic        oc;
    logic        bias;
    logic        sense;
    logic        sep;
    logic [3:0]  csel;
    logic        write_enable;
    logic [3:0]  write_data;
    logic        strobe;
    logic        ready;

    sequencer dut (
        .clk           (clk),
        .reset_n       (reset_n),
        .enable        (enable),
        .write         (write),
        .address       (address),
        .data_in       (data_in),
        .uncompensated (uncompensated),
        .wl            (wl),
        .dwl_bl        (dwl_bl),
        .dwl_blb       (dwl_blb),
        .eq            (eq),
        .iso           (iso),
        .oc            (oc),
        .bias          (bias),
        .sense         (sense),
        .sep           (sep),
        .csel          (csel),
        .write_enable  (write_enable),
        .write_data    (write_data),
        .strobe        (strobe),
        .ready         (ready)
    );

    always #1 clk = !clk;

    // OUTPUT FIELDS
    function automatic string field_name(input int field);
        case (field)
            WL:           return "wl";
            DWL_BL:       return "dwl_bl";
            DWL_BLB:      return "dwl_blb";
            EQ:           return "eq";
            ISO:          return "iso";
            OC:           return "oc";
            BIAS:         return "bias";
            SENSE:        return "sense";
            SEP:          return "sep";
            CSEL:         return "csel";
            WRITE_ENABLE: return "write_enable";
            WRITE_DATA:   return "write_data";
            STROBE:       return "strobe";
            default:      return "ready";
        endcase
    endfunction

    function automatic logic [15:0] observed(input int field);
        case (field)
            WL:           return wl;
            DWL_BL:       return {15'd0, dwl_bl};
            DWL_BLB:      return {15'd0, dwl_blb};
            EQ:           return {15'd0, eq};
            ISO:          return {15'd0, iso};
            OC:           return {15'd0, oc};
            BIAS:         return {15'd0, bias};
            SENSE:        return {15'd0, sense};
            SEP:          return {15'd0, sep};
            CSEL:         return {12'd0, csel};
            WRITE_ENABLE: return {15'd0, write_enable};
            WRITE_DATA:   return {12'd0, write_data};
            STROBE:       return {15'd0, strobe};
            default:      return {15'd0, ready};
        endcase
    endfunction

    function automatic logic [15:0] idle_level(input int field);
        case (field)
            DWL_BL, DWL_BLB, EQ, ISO, READY: return 16'd1;
            default:                         return 16'd0;
        endcase
    endfunction

    // ACCESS PLAN
    int          access_count = 0;
    int          access_start         [MAX_ACCESSES];   // accepting edge, ns
    logic        access_write         [MAX_ACCESSES];
    logic [3:0]  access_row           [MAX_ACCESSES];
    logic [1:0]  access_column        [MAX_ACCESSES];
    logic [3:0]  access_data          [MAX_ACCESSES];
    logic        access_uncompensated [MAX_ACCESSES];

    // With +plant_late_word_line the first access expects its word line one
    // cycle late. The run must then report failures, which shows the
    // comparison is live.
    int word_line_delay = 0;

    function automatic logic between(input int offset, input int on, input int off);
        return offset >= on && offset < off;
    endfunction

    // EXPECTED LEVELS
    // Level settled after the edges at t ns. Every table edge lies within
    // 20 ns of its accepting edge, so accesses never overlap here.
    function automatic logic [15:0] expected(input int field, input int t);
        logic [15:0] level;
        int          offset;
        int          word_on;
        logic        compensated;
        logic        odd;

        level = idle_level(field);
        for (int i = 0; i < access_count; i++)
            if (field == WRITE_DATA && access_start[i] <= t)
                level = {12'd0, access_data[i]};

        for (int i = 0; i < access_count; i++) begin
            offset      = t - access_start[i];
            compensated = !access_uncompensated[i];
            odd         = access_row[i][0];
            word_on     = (i == 0) ? 10 + word_line_delay : 10;
            if (between(offset, 0, 20))
                case (field)
                    WL:           level = between(offset, word_on, 16) ? 16'd1 << access_row[i] : 16'd0;
                    DWL_BL:       level = !between(offset, 8, 16) || (odd && between(offset, 10, 16));
                    DWL_BLB:      level = !between(offset, 8, 16) || (!odd && between(offset, 10, 16));
                    EQ:           level = !between(offset, 3, 19);
                    ISO:          level = !(compensated && between(offset, 3, 9));
                    OC, BIAS:     level = compensated && between(offset, 4, 8);
                    SENSE:        level = between(offset, 12, 18);
                    SEP:          level = between(offset, 14, 18);
                    CSEL:         level = between(offset, 14, 18) ? 16'd1 << access_column[i] : 16'd0;
                    WRITE_ENABLE: level = access_write[i] && between(offset, 14, 16);
                    STROBE:       level = !access_write[i] && between(offset, 15, 17);
                    READY:        level = !between(offset, 0, 18);
                    default:      ;
                endcase
        end
        return level;
    endfunction

    // EVENT LOG
    logic        recording   = 1'b0;
    int          event_count = 0;
    int          event_field [MAX_EVENTS];
    longint      event_time  [MAX_EVENTS];   // ps
    logic [15:0] event_level [MAX_EVENTS];
    int          checks      = 0;
    int          failures    = 0;

    task automatic note(input int field);
        if (recording && event_count == MAX_EVENTS) begin
            $display("mismatch: event log full at %0.3f ns", $realtime);
            failures++;
            recording = 1'b0;
        end else if (recording) begin
            event_field[event_count] = field;
            event_time[event_count]  = $rtoi($realtime * 1000.0 + 0.5);
            event_level[event_count] = observed(field);
            event_count++;
        end
    endtask

    always @(wl)           note(WL);
    always @(dwl_bl)       note(DWL_BL);
    always @(dwl_blb)      note(DWL_BLB);
    always @(eq)           note(EQ);
    always @(iso)          note(ISO);
    always @(oc)           note(OC);
    always @(bias)         note(BIAS);
    always @(sense)        note(SENSE);
    always @(sep)          note(SEP);
    always @(csel)         note(CSEL);
    always @(write_enable) note(WRITE_ENABLE);
    always @(write_data)   note(WRITE_DATA);
    always @(strobe)       note(STROBE);
    always @(ready)        note(READY);

    // COMPARISON
    function automatic int next_event(input int field, input int from);
        int index = from;
        while (index < event_count && event_field[index] != field)
            index++;
        return index;
    endfunction

    task automatic report_unexpected(input int index);
        checks++;
        failures++;
        $display("mismatch: %s changed to %h at %0.3f ns, no edge expected",
                 field_name(event_field[index]), event_level[index], event_time[index] / 1000.0);
    endtask

    // Every expected edge and every recorded change is one check. A change
    // must land on the exact ps of its edge with exactly the expected level.
    task automatic compare_events(input int first_ns, input int last_ns);
        int          index;
        logic [15:0] previous;
        logic [15:0] current;
        logic        edge_expected;

        for (int field = 0; field < FIELDS; field++) begin
            index = next_event(field, 0);
            for (int t = first_ns; t <= last_ns; t++) begin
                while (index < event_count && event_time[index] < 1000 * t) begin
                    report_unexpected(index);
                    index = next_event(field, index + 1);
                end

                previous      = expected(field, t - 1);
                current       = expected(field, t);
                edge_expected = previous !== current;

                if (edge_expected) begin
                    checks++;
                    if (index < event_count && event_time[index] == 1000 * t) begin
                        if (event_level[index] !== current) begin
                            failures++;
                            $display("mismatch: %s at %0d.000 ns, expected %h, seen %h",
                                     field_name(field), t, current, event_level[index]);
                        end
                        index = next_event(field, index + 1);
                    end else begin
                        failures++;
                        $display("mismatch: %s at %0d.000 ns, expected %h, no change seen",
                                 field_name(field), t, current);
                    end
                end

                while (index < event_count && event_time[index] == 1000 * t) begin
                    report_unexpected(index);
                    index = next_event(field, index + 1);
                end
            end

            while (index < event_count) begin
                report_unexpected(index);
                index = next_event(field, index + 1);
            end
        end
    endtask

    task automatic check_idle(input string moment);
        logic [15:0] level;
        for (int field = 0; field < FIELDS; field++) begin
            level = observed(field);
            checks++;
            if ((^level) === 1'bx || level !== idle_level(field)) begin
                failures++;
                $display("mismatch: %s is %h %s, idle is %h",
                         field_name(field), level, moment, idle_level(field));
            end
        end
    endtask

    // STIMULUS
    // The request is presented half a cycle before its accepting edge. At
    // 0.1 ns after that edge every input is inverted, and enable drops unless
    // the next access follows back to back.
    task automatic issue(input int start, input logic write_access, input logic [3:0] row,
                         input logic [1:0] column, input logic [3:0] data,
                         input logic uncompensated_access, input logic hold_enable);
        access_start[access_count]         = start;
        access_write[access_count]         = write_access;
        access_row[access_count]           = row;
        access_column[access_count]        = column;
        access_data[access_count]          = data;
        access_uncompensated[access_count] = uncompensated_access;
        access_count++;

        #(start - 1.5 - $realtime);
        enable        = 1'b1;
        write         = write_access;
        address       = {row, column};
        data_in       = data;
        uncompensated = uncompensated_access;

        #1.6;
        enable        = hold_enable;
        write         = !write;
        address       = ~address;
        data_in       = ~data_in;
        uncompensated = !uncompensated;
    endtask

    initial begin
        if ($test$plusargs("plant_late_word_line"))
            word_line_delay = 2;

        enable        = 1'b0;
        write         = 1'b0;
        address       = 6'd0;
        data_in       = 4'd0;
        uncompensated = 1'b0;

        // Reset with no clock edge until the check
        #0.2 reset_n = 1'b0;
        #0.3 check_idle("0.3 ns after reset at power-up");
        recording = 1'b1;

        #3.8 reset_n = 1'b1;

        // Accesses
        issue(10,  1'b1, 4'd6,  2'd1, 4'b1010, 1'b0, 1'b1);
        issue(30,  1'b0, 4'd11, 2'd2, 4'b0101, 1'b0, 1'b0);
        issue(70,  1'b0, 4'd12, 2'd3, 4'b0110, 1'b1, 1'b1);
        issue(90,  1'b1, 4'd1,  2'd0, 4'b1001, 1'b1, 1'b0);
        issue(130, 1'b0, 4'd5,  2'd0, 4'b0011, 1'b0, 1'b0);

        #(141.2 - $realtime);
        recording = 1'b0;
        compare_events(1, 141);

        // Reset inside the last access, with the word line and sense up
        #0.1 reset_n = 1'b0;
        #0.1 check_idle("0.1 ns after reset inside an access");

        $display("sequencer timing: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
