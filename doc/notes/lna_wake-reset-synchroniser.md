# lna_wake: reset released straight into the state flops

The first lna_wake (commit 36c8122) took rst_n, an asynchronous input, straight to the clear of every
flop. A release close to a clock edge then meets some flops before the edge and others after it, so en
and ready may start from a state that no sequence reaches, and the release is a recovery path from an
untimed port. Fix (commit 27aa0a8): a two-flop synchroniser, cleared at once by rst_n and released
through its two stages, drives an internal reset. The self-checking testbench's reference model holds
two more edges after release, the reset test releases reset on and beside a clock edge, and the flow
takes rst_n as a false path while its synchronised reset is timed with recovery and removal. With it,
`make logic` read logic.failures = 0, the reset test reset.unknown_outputs = 0, and the flow's hold
slack 0.419 ns at slow and 0.146 ns at fast (the run of 6dbd80c). It also moved ready by two clocks in
the function testbench (the note on the function window).
