`timescale 1ns/1ps

// the logic view of pdctl on a list of (pd, s) steps, writing hold, drv and clamp after each
module replay_tb;

  logic pd, s, hold, drv, clamp;
  string vector_name, expected_name;
  int vector_file, expected_file, fields;
  int vectors = 0;

  astgate_pdctl pdctl (.pd, .s, .hold, .drv, .clamp);

  initial begin
    if (!$value$plusargs("vectors=%s", vector_name) || !$value$plusargs("expected=%s", expected_name))
      $fatal(1, "replay_tb needs +vectors=FILE and +expected=FILE");
    vector_file = $fopen(vector_name, "r");
    if (vector_file == 0)
      $fatal(1, "can't read %s", vector_name);
    expected_file = $fopen(expected_name, "w");
    if (expected_file == 0)
      $fatal(1, "can't write %s", expected_name);

    fields = $fscanf(vector_file, " %b %b", pd, s);
    while (fields == 2) begin
      #1 $fdisplay(expected_file, "%b %b %b", hold, drv, clamp);
      vectors++;
      fields = $fscanf(vector_file, " %b %b", pd, s);
    end
    if (!$feof(vector_file))
      $fatal(1, "%s: line %0d not understood", vector_name, vectors + 1);

    $fclose(expected_file);
    $display("vectors = %0d", vectors);
    $finish(0);
  end

endmodule
