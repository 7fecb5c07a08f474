* Cliset time points for the logic with event-driven flops

* time points at the phase gates' switching
* With the flops event-driven, runs still stopped 10 to 13 ns into clk edges,
* where the clock inverters, phase gates and line drivers switch, so three
* points hold the step under 0.5 ns from 9 to 14.5 ns into each edge
* (design notes, event-driven flops).
vgate0 gate0 0 pulse(0 1m {50u+9n} 0.5n 0.5n 0.5n 50u)
rgate0 gate0 0 1k
vgate1 gate1 0 pulse(0 1m {50u+11n} 0.5n 0.5n 0.5n 50u)
rgate1 gate1 0 1k
vgate2 gate2 0 pulse(0 1m {50u+13n} 0.5n 0.5n 0.5n 50u)
rgate2 gate2 0 1k
