// Behavioural 16x16 cell array with its sense amplifiers and 4:1 column mux.
`timescale 1ns/1ps

module array_model (
    input  logic [15:0] wl,
    input  logic        dwl_bl,
    input  logic        dwl_blb,
    input  logic        eq,
    input  logic        sense,
    input  logic [3:0]  csel,
    input  logic        write_enable,
    input  logic [3:0]  write_data,
    input  logic        strobe,
    output logic [3:0]  data_out
);

    // Bit g of a word is column 4 * g + c of the row, c being the column address.
    logic [15:0] cells [16];
    logic [15:0] latch;                 // one sense amplifier per column
    int          open_row    = -1;
    int          open_column = -1;

    // Seen by the bench after each access
    int          last_row            = -1;
    int          last_column         = -1;
    int          word_line_openings  = 0;
    int          column_openings     = 0;
    int          checks              = 0;
    int          failures            = 0;

    initial begin
        for (int row = 0; row < 16; row++)
            cells[row] = 'x;
        latch    = 'x;
        data_out = 'x;
    end

    function automatic int index_of(input logic [15:0] lines);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (lines[bit_index] === 1'b1)
                return bit_index;
        return -1;
    endfunction

    task automatic report(input string text);
        failures++;
        $display("mismatch: array model, %s at %0.3f ns", text, $realtime);
    endtask

    // WORD LINES
    // A row closed without the amplifiers set loses its charge, so it is left unknown.
    always @(wl) begin
        if (wl === 16'd0) begin
            if (open_row >= 0)
                cells[open_row] = (sense === 1'b1) ? latch : 16'bx;
            open_row = -1;
        end else begin
            checks++;
            if (!$onehot(wl) || ^wl === 1'bx)
                report($sformatf("word lines %h", wl));
            else if (open_row >= 0)
                report($sformatf("word line %0d rose while row %0d was open", index_of(wl), open_row));
            else begin
                open_row = index_of(wl);
                last_row = open_row;
                word_line_openings++;
            end
        end
    end

    // SENSE AMPLIFIERS
    // Each latch only resolves with one row open, the bitlines released
    // and the reference line's own dummy cell on.
    always @(posedge sense) begin
        checks++;
        if (open_row < 0 || eq !== 1'b0) begin
            report("sense without an open row");
            latch = 'x;
        end else if (dwl_bl !== open_row[0] || dwl_blb !== !open_row[0]) begin
            report($sformatf("sense of row %0d with dummies %b%b", open_row, dwl_bl, dwl_blb));
            latch = 'x;
        end else
            latch = cells[open_row];
    end

    // COLUMN MUX
    always @(csel) begin
        if (csel === 4'd0)
            open_column = -1;
        else begin
            checks++;
            if (!$onehot(csel) || ^csel === 1'bx) begin
                report($sformatf("csel %b", csel));
                open_column = -1;
            end else begin
                open_column = index_of({12'd0, csel});
                last_column = open_column;
                column_openings++;
            end
        end
    end

    // Write driver
    always @(write_enable or write_data or open_column or sense)
        if (write_enable === 1'b1 && sense === 1'b1 && open_column >= 0)
            for (int group = 0; group < 4; group++)
                latch[4 * group + open_column] = write_data[group];

    // Output latch, held until the next strobe
    always @(posedge strobe) begin
        if (sense === 1'b1 && open_column >= 0)
            for (int group = 0; group < 4; group++)
                data_out[group] = latch[4 * group + open_column];
        else
            data_out = 'x;
    end

endmodule
