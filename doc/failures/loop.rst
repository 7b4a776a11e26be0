Loop design failures
====================

1. Phase integrator of the behavioural oscillator
-------------------------------------------------

The first behavioural loop run stalled at 7 ns of 20 ns with a step near 0.1 ps (model, behavioural blocks,
loop bench with ``--behavioural``, tt). The phase of ``dco_behav`` is the voltage on a 1 pF capacitor charged
at 1 mA per GHz, and its source was gated with ``u(time)``, which is not zero at the operating point. The phase
started at 2e12 cycles, where the sine of the phase no longer resolves a cycle. The source is now gated with
``time > 0`` and the phase starts at 0.

2. Operating point of the transistor loop
-----------------------------------------

The first loop deck with the transistor divider and TDC stopped before its transient, because gmin and source
stepping both failed on singular matrices in the TSPC flip-flops and samplers (schematic, loop bench with
``--behavioural dco,ref_rx,header_bias,outbuf``, tt). Their dynamic nodes have no DC path in some clock
states. The loop transient now starts from zero with ``uic``, as the divider benches do.

3. Timestep collapse at the ring start
--------------------------------------

Every loop deck with the transistor DCO stopped between 4.3 and 4.7 ns with a timestep of 6e-24 s, after
singular-matrix warnings on internal nodes of FinFETs in the ring, its load banks, the divider or the TDC
(schematic, loop bench, tt, 5 ps maximum step). The ring starts there, once vbp has fallen from vdd, and the
collapse also came with the behavioural divider, TDC and output buffer. Gear, a gmin of 1e-10, ``rshunt``, a
larger relative pivot threshold and the sparse solver each failed at the same instant, ``xmu=0.4`` failed at
12 ps, 10.5 fF on every phase at 4.7 ns and a 4 ps step at 7.6 ns, while a 2 ps step passed at twice the CPU
time. The deck now holds the step near 2 ps for
the first 16 ns only: two sines on a node of their own, the second started 16 ns late, cancel exactly after
that window, so their truncation error limits the step through the start and nowhere else.

4. CPU time against the planning figure
---------------------------------------

The planning figure of 25 us per FinFET per 5 ps point came out low for the loop deck. The run with the
transistor divider and TDC (462 FinFETs) and behavioural oscillator took 1,449 s for 250 ns, 63 us per FinFET
per point (schematic, loop bench with ``--behavioural dco,ref_rx,header_bias,outbuf``, tt). The kit cells
bring their extracted parasitics, the XSPICE bridges break the step at every logic edge, and the iterations
per point rise while the ring runs. The run was cut to 33 reference cycles (142 ns), with the loop closed at
cycle 8 from reset, so that the whole transistor loop fits in 30 minutes at a corner.
