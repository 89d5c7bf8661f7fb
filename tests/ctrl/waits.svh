// Clock waits, included inside a controller testbench module

task automatic clocks(input int count);
  repeat (count) @(negedge clk);
endtask

task automatic wait_ready(input int limit);
  for (int i = 0; i < limit && ready !== 1'b1; i++)
    @(negedge clk);
endtask

task automatic wait_done(input int limit);
  for (int i = 0; i < limit && done !== 1'b1; i++)
    @(negedge clk);
endtask
