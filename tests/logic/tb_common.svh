// ==============================================================================
// tb_common.svh  Helpers and test bookkeeping of the logic testbenches
// ==============================================================================
// Included inside a testbench module, which declares TAPS, MESSAGE_LIMIT and a
// function monitor_errors() returning the errors its monitors have counted.

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

function automatic int ratio(input logic [3:0] code);
  return 1 << ((code > 13 ? 13 : code) + 1);
endfunction

function automatic int position(input logic [32:0] ring);
  for (int k = 0; k < TAPS; k++)
    if (ring[k]) return k;
  return -1;
endfunction

// Icarus gets $isunknown wrong on a concatenation, so reduce with XOR. A
// narrower value is padded with zeros, which leave the reduction as it is.
function automatic bit unknown(input logic [127:0] value);
  return (^value) === 1'bx;
endfunction

function automatic logic [32:0] tap(input int k);
  return 33'(1) << k;
endfunction

int messages;

task automatic note(input string text);
  if (messages < MESSAGE_LIMIT) $display("  %0t ns: %s", $time, text);
  messages++;
endtask

// ------------------------------------------------------------------------------
// Test bookkeeping
// ------------------------------------------------------------------------------

logic [32:0] forced_sel;

int    passed;
int    failed;
int    test_errors;
int    errors_at_start;
string test_name;

task automatic begin_test(input string name);
  test_name       = name;
  test_errors     = 0;
  errors_at_start = monitor_errors();
endtask

task automatic check(input bit ok, input string text);
  if (!ok) begin
    test_errors++;
    note({test_name, ": ", text});
  end
endtask

task automatic end_test();
  int total;
  total = test_errors + monitor_errors() - errors_at_start;
  if (total == 0) begin
    passed++;
    $display("PASS %s", test_name);
  end else begin
    failed++;
    $display("FAIL %s (%0d errors)", test_name, total);
  end
endtask
