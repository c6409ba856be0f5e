.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures with cause and fix
.. ---------------------------------------------------------------------------

1 Design notes
==============

Each failure met while the channel was built is listed below with its cause and fix.

1. A reverse-parallel dump lost half the dump time to dead time. The bottom plate of C_r now sits on VSS, and the top plate alone tracks VINT and dumps onto X.
2. The operating point of the convert bench failed with the relaxation loop running at DC. The bench holds INIT for the first 100 ns, so the integrator is reset at the operating point.
3. The convert trim fixture without the threshold block nulled the OTA at about +16 mV. The threshold replica sets VZERO and with it the OTA's null, so the fixture keeps the threshold block.
4. In the ngspice control language a ``>`` inside ``let`` is taken as an output redirection, so the signed count was written to a file. The comparisons now use ``gt``.
5. The convert bench with a full duplicate fixture ran 18 minutes for each 68 us transient. The fixture now shares the bridge nodes and carries no trim DAC or comparator.
6. Linearity, sensitivity and current runs stop with a time step too small at node IREF after about 8 us. The cause is not found yet.
