# Sequencer idle in the whole-circuit run

## What failed

The first self-test deck (benches/selftest.sp) ran the whole circuit at tt on the schematic with the sequencer in Icarus through d_cosim. The tester released rst_n at 0.15 ns and raised start at 0.25 ns, both before the first clock edge at 0.5 ns. The sequencer never moved. Both enables stayed low for the whole 76 ns, rf_out read -42.8 dBm, and pass, fail and done stayed low (`signoff sim signoff/hyaxbandpa.toml top --corner tt --samples 0 --schematic`).

## Cause

The co-simulator receives input edges only. The low level that rst_n starts the run with is never sent to Icarus, so no negedge of rst_n ever reaches the flops, and they hold X. A standalone deck with only the sequencer and its bridges showed the same thing. With reset released before the first clock edge the sequence never starts, and with reset held over one rising clk edge it runs as it should. The flops clear on that edge, because the asynchronous clear is also sampled at every clock edge.

On silicon the clear is level-sensitive and this cannot happen, so the RTL is unchanged.

## Fix

The tester's clock now starts at 0.1 ns and rst_n is held low over that first edge. Reset is released at 0.35 ns and start rises at 0.45 ns, so the second clock edge (2.1 ns) begins the test. Done comes 37 edges later, at 76.1 ns, and the deck runs to 77.5 ns.
