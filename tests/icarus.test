source [file join [file dirname [info script]] support.tcl]
source [file join $root tcl icarus.tcl]

set folder [temporaryDirectory]

test icarus-run {a bench compiles, runs and gives its result values in order} -body {
    set source [makeFile {
        module counts;
            initial begin
                $display("result checks 12 failures 3");
                $finish;
            end
        endmodule
    } counts.sv]
    set image [icarus::compile $folder counts [list $source]]
    icarus::result [icarus::simulate $folder $image counts] {^result checks (\d+) failures (\d+)$}
} -result {12 3}

test icarus-broken {a source that does not compile fails} -body {
    set source [makeFile "module broken(;\nendmodule" broken.sv]
    icarus::compile $folder broken [list $source]
} -returnCodes error -match glob -result "broken does not compile*"

test icarus-sorry {a construct that Icarus only partly supports fails} -body {
    set source [makeFile {
        module partial(input logic [5:0] word, output logic [3:0] y);
            function automatic logic [3:0] pick(input logic [5:0] w);
                return {4{w[2] ^ w[0]}};
            endfunction
            always_comb y = pick(word);
        endmodule
    } partial.sv]
    icarus::compile $folder partial [list $source]
} -returnCodes error -match glob -result "*sorry*"

test icarus-missing {a missing source fails} -body {
    icarus::compile $folder none [list [file join $folder no_such_file.sv]]
} -returnCodes error -match glob -result "*is missing"

test icarus-no-result {a run without a result line fails} -body {
    icarus::result "error at 100 ps: post_done still low" {^result checks (\d+) failures (\d+)$}
} -returnCodes error -result "0 result lines"

test icarus-two-results {a run with two result lines fails} -body {
    icarus::result "result checks 1 failures 0\nresult checks 1 failures 0" {^result checks (\d+) failures (\d+)$}
} -returnCodes error -result "2 result lines"

test icarus-garbled {a result line that does not match fails} -body {
    icarus::result "result checks twelve failures 0" {^result checks (\d+) failures (\d+)$}
} -returnCodes error -match glob -result "unreadable result line*"

finish
