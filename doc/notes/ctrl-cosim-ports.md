# ctrl co-simulation ports wider than 32 bits

With the wrapper written as one 65-bit input and one 35-bit output, the d_cosim smoke deck either ran with every output stuck at 0 or hung at 100 % CPU after the first clock edge, and which of the two happened changed from run to run. The Icarus bridge of d_cosim keeps each Verilog port in one 32-bit value and shifts input bits into it by their position, so a wider port reads and writes past that value. The wrapper now splits the inputs over three ports and the outputs over two, none wider than 32 bits. The bridge places the bits of consecutive ports one after another, so the XSPICE node lists did not change. With the split ports the deck runs the same with the default `queue_size` of 128 and with 1024. The deck keeps 1024 as a margin, because the model's documentation asks for a queue at least as large as the number of inputs.
