# Logic synthesis: ABC runtime

## What failed

`yosys -p "read_slang rtl/*.sv --top osarq_logic; synth -top osarq_logic"`
ran for more than 10 minutes in ABC and was stopped. The loop filter alone
synthesised in 24 s.

## Cause

read_slang elaborates the design into one flat module, so ABC optimises the
popcount of the TDC word, the error clamp, the 21 by 18 bit loop-gain
multiplier and the integrator as a single cone.

## Fix

The phase error was narrowed to 11 bits (at most 64 TDC steps with four
fractional bits, beyond any TDC span) and the loop gain K to 18 bits (at most
1023.99 fine LSBs a step, against about 160 at typical), which made the
multiplier 19 by 11 bits. It was later replaced by the radix-8 tables of the
restructured word path.

## Run

The same command then finished in 8.5 s with 4274 generic cells, and the
loop bench still passed with the same figures. After the word path was
restructured for timing it takes 26 s and gives 10464 generic cells.
