# Icarus $isunknown on wide vectors

The first run of the closed-loop testbench reported an unknown output at every reference edge, although every output printed as 0 or 1. Icarus 13 returns a wrong result from `$isunknown` inside an `if` when its argument is wider than 32 bits, and the 34 output bits of `kr_ctrl` were checked as one concatenation. A four-line case shows it: a 34-bit all-zero value reads as unknown, a 32-bit one does not.

The testbenches now test the reduction XOR of the outputs against `1'bx` (`(^outputs) === 1'bx`), which is unknown exactly when some bit is x or z. We check it with a z planted in one bit.

In the same testbench, passing an unpacked array element with a loop index (`saved[a]`) as a task `output` argument left the element at x. The value is now read into a scalar and copied.
