// Output check known-answer cases

`timescale 1ns / 1ps

module output_check_tb;

  logic active = 1'b1;
  logic ready = 1'b0;
  logic out_driven = 1'b0;
  real out = 0.0;
  real out_reference = 0.0;
  int checks, failures;

  output_check #(
      .NAME("case")
  ) monitor (
      .active(active),
      .ready(ready),
      .out_driven(out_driven),
      .out(out),
      .out_reference(out_reference),
      .checks(checks),
      .failures(failures)
  );

  function automatic logic to_logic(input string word);
    if (word == "1") return 1'b1;
    if (word == "0") return 1'b0;
    if (word == "z") return 1'bz;
    return 1'bx;
  endfunction

  // Read "nan" as a real that is not a number
  function automatic real to_real(input string word);
    if (word == "nan") return $bitstoreal(64'h7ff8_0000_0000_0000);
    return word.atoreal();
  endfunction

  initial begin
    string case_file, line, ready_word, driven_word, out_word, reference_word, keyword;
    int file, fields, expected_checks, expected_failures, rows;
    real at_ns;

    expected_checks = -1;
    expected_failures = -1;
    rows = 0;
    if (!$value$plusargs("case=%s", case_file)) $fatal(1, "no +case=FILE given");
    file = $fopen(case_file, "r");
    if (file == 0) $fatal(1, "cannot open %s", case_file);

    // Play each row "TIME_NS READY OUT_DRIVEN OUT OUT_REFERENCE" at its time
    // A line "expect CHECKS FAILURES" gives the answer.
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s", keyword);
      if (keyword == "expect") begin
        fields = $sscanf(line, "%s %d %d", keyword, expected_checks, expected_failures);
        if (fields != 3) $fatal(1, "%s: unreadable line: %s", case_file, line);
        continue;
      end
      fields = $sscanf(line, "%f %s %s %s %s", at_ns, ready_word, driven_word, out_word,
                       reference_word);
      if (fields != 5) $fatal(1, "%s: unreadable line: %s", case_file, line);
      if (at_ns < $realtime) $fatal(1, "%s: time goes back at %s", case_file, line);
      #(at_ns - $realtime);
      ready = to_logic(ready_word);
      out_driven = to_logic(driven_word);
      out = to_real(out_word);
      out_reference = to_real(reference_word);
      rows++;
    end
    $fclose(file);
    if (rows == 0 || expected_checks < 0) $fatal(1, "%s: no rows or no expect line", case_file);

    // Let the last row be sampled, then close the open interval
    #20;
    monitor.close();
    if (checks != expected_checks || failures != expected_failures)
      $fatal(1, "%s: %0d checks and %0d failures, expected %0d and %0d", case_file, checks,
             failures, expected_checks, expected_failures);
    $display("case %s: %0d checks and %0d failures as expected", case_file, checks, failures);
    $finish;
  end

endmodule
