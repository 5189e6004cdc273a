thermal noise of a 1 GOhm resistor referred to a current input
isens 0 n dc 0 ac 1
r1 n 0 1g
.noise v(n) isens dec 20 5 10k
.control
run
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
