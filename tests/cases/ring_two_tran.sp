* ring case with two transient lines
Vvdd vdd 0 1.2
.control
tran 50p 80n
tran 50p 250n
.endc
.end
