// Checker of every sequencer output edge against the access timing table.
`timescale 1ns/1ps

module timing_checker (
    input logic [15:0] wl,
    input logic [3:0]  fx,
    input logic [3:0]  dwl_bl,
    input logic [3:0]  dwl_blb,
    input logic [3:0]  eq,
    input logic [3:0]  iso,
    input logic [3:0]  oc,
    input logic [3:0]  bias,
    input logic [3:0]  sense,
    input logic [3:0]  sep,
    input logic [3:0]  csel,
    input logic        write_enable,
    input logic [3:0]  write_data,
    input logic        strobe,
    input logic        ready
);

    localparam int FIELDS       = 15;
    localparam int MAX_ACCESSES = 4096;
    localparam int MAX_PRINTED  = 40;

    localparam int WL           = 0;
    localparam int FX           = 1;
    localparam int DWL_BL       = 2;
    localparam int DWL_BLB      = 3;
    localparam int EQ           = 4;
    localparam int ISO          = 5;
    localparam int OC           = 6;
    localparam int BIAS         = 7;
    localparam int SENSE        = 8;
    localparam int SEP          = 9;
    localparam int CSEL         = 10;
    localparam int WRITE_ENABLE = 11;
    localparam int WRITE_DATA   = 12;
    localparam int STROBE       = 13;
    localparam int READY        = 14;

    int checks   = 0;
    int failures = 0;
    int printed  = 0;

    // OUTPUT FIELDS
    // A per-group line is one field of four bits, so a change of an idle
    // group's line is a change of the field and fails unless it is exactly
    // an expected edge of the addressed group.
    function automatic string field_name(input int field);
        case (field)
            WL:           return "wl";
            FX:           return "fx";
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
            FX:           return {12'd0, fx};
            DWL_BL:       return {12'd0, dwl_bl};
            DWL_BLB:      return {12'd0, dwl_blb};
            EQ:           return {12'd0, eq};
            ISO:          return {12'd0, iso};
            OC:           return {12'd0, oc};
            BIAS:         return {12'd0, bias};
            SENSE:        return {12'd0, sense};
            SEP:          return {12'd0, sep};
            CSEL:         return {12'd0, csel};
            WRITE_ENABLE: return {15'd0, write_enable};
            WRITE_DATA:   return {12'd0, write_data};
            STROBE:       return {15'd0, strobe};
            default:      return {15'd0, ready};
        endcase
    endfunction

    // Reset levels, write_data included
    function automatic logic [15:0] idle_level(input int field);
        case (field)
            DWL_BL, DWL_BLB, EQ, ISO: return 16'hf;
            READY:                    return 16'd1;
            default:                  return 16'd0;
        endcase
    endfunction

    task automatic report(input string text);
        failures++;
        if (printed < MAX_PRINTED)
            $display("mismatch: %s", text);
        else if (printed == MAX_PRINTED)
            $display("mismatch: further mismatches of the timing checker not printed");
        printed++;
    endtask

    // ACCESS PLAN
    // Accepting edges in ns, in order and at least one access apart
    int          access_count = 0;
    int          plan_from    = 0;      // first access since the last reset
    int          access_start         [MAX_ACCESSES];
    logic        access_write         [MAX_ACCESSES];
    logic [3:0]  access_row           [MAX_ACCESSES];
    logic [1:0]  access_group         [MAX_ACCESSES];
    logic [3:0]  access_data          [MAX_ACCESSES];
    logic        access_uncompensated [MAX_ACCESSES];

    task automatic plan(input int start, input logic write_access, input logic [3:0] row,
                        input logic [1:0] group, input logic [3:0] data,
                        input logic uncompensated_access);
        if (access_count == MAX_ACCESSES)
            $fatal(1, "timing checker: more than %0d accesses planned", MAX_ACCESSES);
        if (start % 2 != 0 || (access_count > plan_from && start < access_start[access_count - 1] + 20))
            $fatal(1, "timing checker: access at %0d ns is off the access grid", start);
        access_start[access_count]         = start;
        access_write[access_count]         = write_access;
        access_row[access_count]           = row;
        access_group[access_count]         = group;
        access_data[access_count]          = data;
        access_uncompensated[access_count] = uncompensated_access;
        access_count++;
    endtask

    // Reset drops every access planned so far
    task automatic clear_plan();
        plan_from = access_count;
    endtask

    function automatic logic between(input int offset, input int on, input int off);
        return offset >= on && offset < off;
    endfunction

    // Lines of the four groups, the addressed one at level and the others at idle
    function automatic logic [15:0] in_group(input int field, input logic [1:0] group, input logic level);
        logic [15:0] lines;
        lines        = idle_level(field);
        lines[group] = level;
        return lines;
    endfunction

    // EXPECTED LEVELS
    // Level settled after the edges at t ns
    function automatic logic [15:0] expected(input int field, input int t);
        int         index;
        int         offset;
        logic       compensated;
        logic       odd;
        logic [1:0] group;

        index = access_count - 1;
        while (index >= plan_from && access_start[index] > t)
            index--;
        if (index < plan_from)
            return idle_level(field);
        if (field == WRITE_DATA)
            return {12'd0, access_data[index]};

        offset      = t - access_start[index];
        compensated = !access_uncompensated[index];
        odd         = access_row[index][0];
        group       = access_group[index];
        if (offset >= 20)
            return idle_level(field);

        case (field)
            WL:           return between(offset, 8, 16) ? 16'd1 << access_row[index] : 16'd0;
            FX:           return in_group(field, group, between(offset, 10, 16));
            DWL_BL:       return in_group(field, group, !between(offset, 8, 16) || (odd && between(offset, 10, 16)));
            DWL_BLB:      return in_group(field, group, !between(offset, 8, 16) || (!odd && between(offset, 10, 16)));
            EQ:           return in_group(field, group, !between(offset, 3, 19));
            ISO:          return in_group(field, group, !(compensated && between(offset, 3, 9)));
            OC, BIAS:     return in_group(field, group, compensated && between(offset, 4, 8));
            SENSE:        return in_group(field, group, between(offset, 12, 18));
            SEP:          return in_group(field, group, between(offset, 13, 17));
            CSEL:         return in_group(field, group, between(offset, 13, 17));
            WRITE_ENABLE: return access_write[index] && between(offset, 14, 16);
            STROBE:       return !access_write[index] && between(offset, 14, 16);
            default:      return !between(offset, 0, 18);
        endcase
    endfunction

    // CHANGE LOG
    logic   comparing     = 1'b0;
    int     last_compared = 0;
    int     changes     [FIELDS];
    longint change_time [FIELDS];       // ps, first change since the last comparison
    logic [15:0] change_level [FIELDS];

    function automatic longint now_ps();
        return $rtoi($realtime * 1000.0 + 0.5);
    endfunction

    task automatic note(input int field);
        if (comparing) begin
            if (changes[field] == 0) begin
                change_time[field]  = now_ps();
                change_level[field] = observed(field);
            end
            changes[field]++;
        end
    endtask

    always @(wl)           note(WL);
    always @(fx)           note(FX);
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
    // Every expected edge is one check. Its field must change exactly once,
    // on the exact ps of the edge, to exactly the expected level. Any other
    // change is one failed check.
    task automatic compare(input int t);
        logic [15:0] previous;
        logic [15:0] current;
        logic [15:0] level;

        for (int field = 0; field < FIELDS; field++) begin
            previous = expected(field, t - 1);
            current  = expected(field, t);
            level    = observed(field);

            if (previous !== current) begin
                checks++;
                if (changes[field] == 0)
                    report($sformatf("%s at %0d ns, expected %h, no change seen",
                                     field_name(field), t, current));
                else if (changes[field] > 1 || change_time[field] != 1000 * t || level !== current)
                    report($sformatf("%s at %0d ns, expected %h, changed %0d times from %0.3f ns, seen %h",
                                     field_name(field), t, current, changes[field],
                                     change_time[field] / 1000.0, level));
            end else if (changes[field] != 0) begin
                checks++;
                report($sformatf("%s changed to %h at %0.3f ns, no edge expected",
                                 field_name(field), change_level[field], change_time[field] / 1000.0));
            end

            changes[field] = 0;
        end
        last_compared = t;
    endtask

    // Each ns is compared half a ns after its edge, clear of any edge.
    initial begin
        #0.5;
        forever begin
            if (comparing)
                compare(int'((now_ps() - 500) / 1000));
            #1;
        end
    end

    // Start comparing from the levels seen now, which must be the expected ones.
    task automatic start();
        for (int field = 0; field < FIELDS; field++)
            changes[field] = 0;
        comparing = 1'b1;
    endtask

    // Stop before an asynchronous reset. The ns in progress is compared
    // first, as every edge of it has already happened.
    task automatic stop();
        int t;
        t = int'(now_ps() / 1000);
        if (comparing && t > last_compared)
            compare(t);
        comparing = 1'b0;
    endtask

    // IDLE CHECK
    task automatic check_idle(input string moment);
        logic [15:0] level;
        for (int field = 0; field < FIELDS; field++) begin
            level = observed(field);
            checks++;
            if ((^level) === 1'bx || level !== idle_level(field))
                report($sformatf("%s is %h %s, idle is %h",
                                 field_name(field), level, moment, idle_level(field)));
        end
    endtask

endmodule
