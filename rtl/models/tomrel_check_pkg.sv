// Model assertion counter
`timescale 1ns/1fs

package tomrel_check_pkg;

  int model_errors  = 0;
  int window_errors = 0;

  // Count and print one failed model assertion
  task automatic model_fail(input string message);
    model_errors++;
    $display("MODEL ERROR at %0.3f ns: %s", $realtime, message);
  endtask

  // A locked loop outside the control window is counted apart, because a
  // bench that drives the ring out of reach expects it
  task automatic window_fail(input string message);
    if (window_errors == 0)
      $display("MODEL ERROR at %0.3f ns: %s", $realtime, message);
    window_errors++;
  endtask

endpackage
