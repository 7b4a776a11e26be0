Output buffer design failures
=============================

The first sizing, taken from the delay table at the typical corner, met its hand figures within 6 % in the first
run (schematic, ``signoff sim signoff/tumvane.toml outbuf --corner tt``), and the slow and fast corners needed no
change. The bench runs at a 2 ps maximum step for the reason given in note 3 of *Reference receiver design
failures*.

1. Supply current at ff in the loop
-----------------------------------

The loop bench's step run at ff read 0.787 mW in the output buffer, against 0.078 mW at tt and 0.080 mW at ss,
while the buffer's own bench, driven by ideal complementary pulses, read 0.074 mW at ff (schematic, loop bench
through signoff sim, 2026-12-21). A second run of the committed loop at ff, with the buffer's supply current and
inner nodes written out, read the same 0.7872 mW (schematic, signoff sim run of the loop bench at ff,
2026-12-21). In its own waveforms p0, p4 and clk_out switch cleanly, and the buffer draws 0.092 to 0.100 mA on
average up to 3.66 ns. There node b jumps to 3.99 V on a 0.735 V supply, and from then on b rests about 50 mV
outside its rails and the buffer draws 1.07 mA on average, which is the whole of the figure, since the power is
read from 5.0 to 45.0 ns.

The same p0 and p4, replayed from the loop's waveforms into the buffer alone, repeat the fault at 1.16 ns: after
steps of 0.1 to 0.4 ps, b goes to 3.55 V and bd, the output of the dummy inverter on b, to 10.3 V, and 1.34 mA then
flows through that inverter (schematic, scratch replay runs at ff, 2026-12-21). The fault is therefore a false
solution of the transient, not a current of the circuit. It starts at bd, which carried nothing but its 0.12 fF
of wire, so that its edges were the fastest in the deck at ff and the time step collapsed there, as it did on the
unloaded inverters that the TDC's dummy loads avoid.

bd now drives the gates of a copy of the output stage's input (10 NMOS and 10 PMOS fins, gate only), as c does
on the other side, so both halves of the cross pair switch into the same load and no node is left unloaded. The
replay then reads 0.078 mW at ff over 39 ns, with every node within 23 mV of its rails (same replay runs).

The bench now drives the buffer from the dco's restorers, with the bias, the ring and every phase loaded by the
TDC's phase load, at wide 5, mid 5, narrow 10 (4.0 GHz at tt), and it prints the power and the largest excursion
of any inner node above the supply. Table 1 gives the figures.

.. table:: Table 1. Output buffer driven by the ring (schematic, outbuf bench through signoff sim, 2026-12-21)

   ============================= ========= ========= =========
   Figure                        tt        ss        ff
   ============================= ========= ========= =========
   Ring frequency (GHz)          4.032     3.656     4.394
   Power (mW)                    0.0796    0.0741    0.0841
   Swing (mV)                    713       673       756
   Delay from p0, rise (ps)      33.6      50.3      23.6
   Rise, 20 to 80 % (ps)         19.7      35.6      10.9
   Duty cycle (%)                51.3      51.1      51.4
   Inner node above vdd (mV)     22.1      18.0      24.7
   CPU (s)                       50.0      58.0      60.1
   ============================= ========= ========= =========

With the buffer as it was, the same bench at ff stopped after 131 time points, with an inner node already 46 mV
above the supply, and printed no power, while the buffer above ran the same deck to its end (schematic, scratch
runs of the outbuf deck with the two buffers, 2026-12-21).
