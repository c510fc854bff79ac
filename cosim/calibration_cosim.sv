// Flat ports for d_cosim, in the order of the calibration subcircuit's pins.
module calibration_cosim (
    input  logic [6:0] in_bits,
    output logic [5:0] out_bits
);

  // vlnggen does not keep the declared port order, so each direction is one vector in pin order
  calibration logic_core (
      .clk               (in_bits[6]),
      .rst_n             (in_bits[5]),
      .above             (in_bits[4]),
      .force_en          (in_bits[3]),
      .force_mode        (in_bits[2]),
      .force_freq        (in_bits[1:0]),
      .mode              (out_bits[5]),
      .freq              (out_bits[4:3]),
      .done              (out_bits[2]),
      .sense_enable      (out_bits[1]),
      .logic_clock_enable(out_bits[0])
  );

endmodule
