.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

==================
GONDO design notes
==================

Each note below records one failure met while the loop was built, with its
cause and the fix that was kept.

1 Loop bench and co-simulation
==============================

1.1 Logic outputs above bit 31 were lost
----------------------------------------

The logic first left d_cosim in two 55-bit vectors, and the upper bank codes
never changed. The Verilator shim of d_cosim reads each port bit as
``1 << i`` on a 32-bit integer, and it takes the most significant bit first.
Every port of ``benches/loop_cosim.sv`` is now 28 bits or less, and the bench
reads the port order from the header that vlnggen writes, because vlnggen
orders ports by width class.

1.2 Verilog file tasks crashed ngspice
--------------------------------------

``$fopen`` and ``$fwrite`` in the wrapper ended ngspice with a double free
before the first time step, and ``$readmemh`` left the registers at their
reset values. Register writes now come from an XSPICE ``d_source`` file timed
between reference edges, and the logic state leaves on two trace vectors that
``eprvcd`` writes to a VCD file.

1.3 vlnggen wrote a library named ``.so``
-----------------------------------------

vlnggen names its library after the first source ending in ``.v``, and the
logic is all ``.sv``. The Makefile renames the library after the build.

1.4 XSPICE devices halved the time step
---------------------------------------

ngspice cuts trtol to 1 when XSPICE devices are present, which made the mean
step of a DCO deck about half that of a deck without them. The shared include
``benches/dco_sim.inc`` sets ``xtrtol=7`` so every DCO deck keeps one step
profile.

1.5 Behavioural DCO phase followed the reference
------------------------------------------------

In the first behavioural loop the closed run started 1.39 ns off the
predicted error instead of 10 ps. The phase-domain DCO integrated its
frequency from time zero, so register writes, which move with the shifted
reference, changed its phase before the loop closed. Its phase now integrates
only while dco_en is high, and the transistor deck starts the DCO and releases
the divider from the bench, apart from the reference.
