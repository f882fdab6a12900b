// Check bookkeeping shared by the self-checking testbenches

int passed = 0;
int failed = 0;

task automatic check(input bit condition, input string message);
    if (condition) passed++;
    else begin
        failed++;
        if (failed <= 40) $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
endtask
