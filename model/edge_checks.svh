function automatic int count(int kind, real from, real to);
    count = 0;
    foreach (edge_times[i])
        if (edge_kinds[i] == kind && edge_times[i] >= from && edge_times[i] < to) count++;
endfunction

task automatic expect_one(string what, int kind, real moment);
    if (count(kind, moment - 0.001, moment + SLACK) != 1
            || count(kind, moment - 1.0, moment + 1.0) != 1) begin
        $display("FAIL: %s: %0d edges near %.3f ns", what, count(kind, moment - 1.0,
                 moment + 1.0), moment);
        failures++;
    end
endtask

task automatic expect_none(string what, int kind, real from, real to);
    if (count(kind, from, to) != 0) begin
        $display("FAIL: %s: %0d edges from %.3f to %.3f ns", what, count(kind, from, to),
                 from, to);
        failures++;
    end
endtask

// SCENARIOS
task automatic at(real moment);
    #(moment - $realtime);
endtask
