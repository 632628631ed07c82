Design notes
============

Each entry is a failure met while building kappa-sense, with its cause and the fix that went in.

Operating point with floating storage nodes
-------------------------------------------

The first column bench lost every ``.ic`` on a storage node. The DC operating point did not
converge (gmin and source stepping both failed), so ngspice fell back to a transient operating
point and dropped the initial conditions. Each storage node sees only an off hv access device and
its cap_cmim, so the DC matrix is close to singular, most of all at ff_hot.

We added ``rshunt=1e11`` to the simulator options of every bench. It puts 100 Gohm from every node
to ground, which is 11 pA at 1.1 V and moves a stored one by about 5 mV in the 5 us hold, so the
retention figure is slightly pessimistic for a one. ``1e12`` was not enough at ff_hot.

Cell-side capacitance with shorted dummy devices
------------------------------------------------

With the planned shorted dummy devices on the reference line, the offset bench on one column gave
a systematic input-referred offset of -45 mV uncompensated and -25 mV compensated (tt, six seeds,
spread under 3 mV). Once the word line is up, the cell side carries C_B + C_S and the reference
side only C_B. Both lines fall together when sense starts, and the lighter reference line falls
about 35 % faster, so the latch favours the cell side by that share of the common-mode drop. The
plan had counted this imbalance at about 8 mV.

The dummies became dummy cells, each an access device with a cap_cmim equal to the storage cap.
Both dummy word lines are high from the end of one access until the end of compensation, so each
dummy cell follows its line through equalize and compensation and ends at that line's compensated
level. Both fall at 8 ns, and only the reference line's dummy rises again with the word line. The
reference line then takes the same word-line charge and the same capacitance as the cell side.
The same six seeds gave offsets of -5 to +3 mV in both modes.

Equalize level pumped down by a slow restore
--------------------------------------------

The first macro run at tt (eight accesses) showed vbl settling at 0.49 V instead of 0.60 V. The
cell-side dummy reconnects at 16 ns, when its line is already restored, and pulls that line by
about 150 mV. A low line is pulled back at once by the NMOS drivers, but a high line was pulled back
only through the 1u/0.5u restore PMOS and was still 20 mV short of vdd at 18 ns. Every access
then returned a little less charge than vdd/2 to vbl at equalize, and the 130 kohm divider let
vbl walk down.

The restore pair was shortened to 0.13 um, which makes it about four times stronger. It still acts
only after the split is decided, because sep comes 2 ns after the sense edge.

Control-language comparisons
----------------------------

In an ngspice control block ``let x = a > b`` redirects the output of ``let`` to a file named
``b`` and sets x to a. The first checkerboard run counted reads with this and reported nothing
useful. Every comparison in the benches now uses ``gt``, ``lt``, ``ge``, ``le`` and ``ne``.
