// Sequencer with its pins packed into vectors for the d_cosim code model.
module sequencer_cosim (
    input  logic [14:0] digital_in,
    output logic [17:0] array_out,
    output logic [16:0] control_out
);

    // The shim that loads this model addresses output bits with a 32-bit
    // shift, so the outputs are split into two vectors of at most 32 bits.
    // Both vectors fall in the same port class, so the generated model keeps
    // them in declaration order (array_out first).

    sequencer core (
        .clk           (digital_in[14]),
        .reset_n       (digital_in[13]),
        .enable        (digital_in[12]),
        .write         (digital_in[11]),
        .address       (digital_in[10:5]),
        .data_in       (digital_in[4:1]),
        .uncompensated (digital_in[0]),
        .wl            (array_out[17:2]),
        .dwl_bl        (array_out[1]),
        .dwl_blb       (array_out[0]),
        .eq            (control_out[16]),
        .iso           (control_out[15]),
        .oc            (control_out[14]),
        .bias          (control_out[13]),
        .sense         (control_out[12]),
        .sep           (control_out[11]),
        .csel          (control_out[10:7]),
        .write_enable  (control_out[6]),
        .write_data    (control_out[5:2]),
        .strobe        (control_out[1]),
        .ready         (control_out[0])
    );

endmodule
