comparator bench stand-in
Xcorep vinpp vinpn toppp toppn sample clkc pd outpp outnp vddp 0 rumle_core
Xcoren vinpp vinpn toppp toppn sample clkc pd outpp outnp vddp 0 rumle_core
.end
