* ring case with no transient line
Vvdd vdd 0 1.2
.control
op
.endc
.end
