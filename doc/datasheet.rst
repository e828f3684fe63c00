=====================
Texel-Gain: datasheet
=====================

Texel-Gain is a 6-bit programmable-gain amplifier macro for the ADC input of a mixed-signal
microcontroller, on SKY130 (sky130A, 1.8 V devices).

The differential gain is linear in magnitude with the gain code, in proportion to code + 4, and a 4-bit
production trim sets the gain at code 63 to the specification's 24 dB. A current-steering DAC of 67 unit
sinks (``tg_dac``) sets the tail current of a differential pair in weak inversion, where the
transconductance is proportional to the current. The unit current comes from the chip's PTAT reference
and the loads are the same resistor as the reference's, so the thermal voltage and the sheet resistance
cancel in the gain. A degenerated input stage sits ahead of the variable pair and source followers drive
the ADC's sampling capacitors. The macro has no feedback amplifier and no self-biased block.

Pins
----

The ports are those of ``cells/texel_gain.spice``, in the order of its ``.subckt`` line.

============== ======== ========== ===================================================================
pin            type     direction  allowed range
============== ======== ========== ===================================================================
vdd            supply   input      1.62 to 1.98 V
vss            ground   input      0 V
inp, inn       analog   input      common mode 0.9 V nominal, range in `Input common-mode range`_;
                                   driven through 50 ohm a side
outp, outn     analog   output     2 pF a side (the ADC's sampling capacitor); common mode set by
                                   code and supply, see `Output common mode`_
iref           analog   input      PTAT current into the pin from the chip's bias generator, 10 uA
                                   at 27 C, made as ΔVBE across a res_high_po resistor 1.41 um wide
                                   drawn as one segment of 22.13 um; the pin sits at 0.69 to 0.74 V,
                                   at least 0.88 V under vdd (see `The bias current`_)
pd             digital  input      static CMOS level from vdd; 1 powers the macro down and opens
                                   the iref path
g5 .. g0       digital  input      static CMOS levels from vdd, gain code 0 to 63, g5 the MSB
t3 .. t0       digital  input      static CMOS levels from vdd, trim code 0 to 15, t3 the MSB;
                                   default 8 (1000)
============== ======== ========== ===================================================================

With pd high, tg_bias and tg_trim pull every gate line of the sinks to vss, so the whole macro draws
only leakage, and tg_bias opens iref's path. A generator shared with other blocks may stay on: its output
then rises to its own supply, and with that supply 50 mV below or above vdd at most 0.94 nA flows into the
pin at ff_hot (row ``iref_powerdown``, run D4, extracted array).
The code and trim pins feed transistor-level inverters and drivers inside the macro and draw no static
current.

The bias current
----------------

iref enters through a low-drop switch into a wide-swing cascoded diode, so the pin sits at V_GS of the
L 6 mirror device, 0.69 to 0.74 V over the corners. The generator must meet these requirements, which keep
the gain at code 63 within 0.1 dB of its trim point:

===================== ================================================================================
requirement           value
===================== ================================================================================
current               10 uA at 27 C, PTAT, from a res_high_po resistor as described below
compliance            full current with its output at vdd - 0.88 V
output resistance     at least 23 V divided by the current: 3.3 MΩ at 7 uA (ss, -40 C), 1.7 MΩ at 13.5 uA
                      (ff, 85 C); from the trim point to a corner its output moves by up to 0.21 V
                      against its own supply, and 1 % of iref moves the gain by 0.112 dB
supply                within 50 mV of vdd; it may stay on while pd is high
===================== ================================================================================

The bench model ``benches/ptat.inc`` ends in an NMOS diode and cascoded copy and a PMOS diode and copy of
L 2; against an ideal source it moves the gain's drift from the trim point by -0.062 to +0.047 dB (row
``iref_source_shift``, run D4, extracted array).

The gain's temperature behaviour assumes the generator of the bench model ``benches/ptat.inc``: ΔVBE =
(kT/q)·ln 8 across a res_high_po resistor 1.41 um wide, drawn as one segment of 22.13 um. The loads are
chains of 1 um segments, whose contacts carry about half of each segment's resistance with a smaller
temperature coefficient, and that difference offsets the weak-inversion pair's loss of gain at cold. The
gain at code 63 moves by 0.1115 to 0.1119 dB for each per cent of error in iref at the five corners (ac
bench with the PTAT current 1 % low and high, run P2: the commands of ``make ptat`` on commit fc5afda,
extracted); the
trim removes an error that holds at 27 C and 1.8 V, not one that drifts. A generator whose resistor is
built from 1 um segments (two parallel chains of 21, 10.07 uA at 27 C) loses the offset:

============================== ======= ======= ======= ========== ==========
trimmed gain at code 63 (dB)   tt      ss_cold ff_hot  ss_hot_low ff_hot_low
============================== ======= ======= ======= ========== ==========
R_ptat one 22.13 um segment    24.23   23.91   24.28   23.96      24.00
R_ptat 1 um segments           24.17   23.77   24.40   24.07      24.12
============================== ======= ======= ======= ========== ==========

Trim bench, run P2 for the segments and |run| for one segment, extracted; the limits are 23.6 to
24.4 dB.

Default conditions
------------------

Unless a figure or a table says otherwise, the macro is simulated under these conditions. They are those
of ``benches/harness.inc``, which every bench includes.

===================== ================================================================================
condition             value
===================== ================================================================================
supply                1.8 V
temperature           27 C
process               tt, typical resistors and capacitors
source                50 ohm a side (``Rsp``, ``Rsn``), input common mode 0.9 V
load                  2 pF a side, the kit's MIM capacitor, 31.47 um square
trim code             8 (1000)
gain code             63 where a figure states no code
bias                  ``benches/ptat.inc``: ΔVBE = (kT/q)·ln 8 across a res_high_po resistor 1.41 um
                      wide and 22.13 um long, copied into iref through an NMOS diode and cascoded
                      copy and a PMOS diode and copy of L 2 on its own supply; it stays on while pd
                      is high, as a shared generator would
digital pins          driven from vdd through ``sky130_fd_sc_hd__buf_2`` cells, for real edges
gain                  (outp - outn)/(inp - inn) at 10 kHz
===================== ================================================================================

The corners of the sign-off configuration ``signoff/texel_gain.toml`` and its limits file:

.. include:: datasheet_tables.rst
   :start-after: .. part: corners
   :end-before: .. end: corners

Block diagram
-------------

.. figure:: ds_block_diagram.png
   :width: 100%

   The blocks and nets of ``cells/texel_gain.spice``. The bias chain runs from the PTAT current through
   tg_bias and tg_trim to the array, whose output is the tail of the weak-inversion pair in tg_stage2.

Runs and netlists
-----------------

Every figure and table below names the run that made it:

.. include:: datasheet_tables.rst
   :start-after: .. part: runs
   :end-before: .. end: runs

"Extracted" means that tg_dac is simulated from its extracted layout (capacitance only) and every other
block from its schematic, with junction areas and the top's estimated wire capacitance. This is how
``signoff/texel_gain.toml`` simulates the macro, and the netlist column is read from the cells that each
bench ran. "Model" means the Python model of errors and noise. The placement figure is arithmetic on the
placement table and involves no simulation.

.. include:: datasheet_tables.rst
   :start-after: .. part: pending
   :end-before: .. end: pending

Characteristics
---------------

Each row of the run's ``spec/values.csv`` at the corners: the least and greatest value over the corners
at which the row is judged, and the value at tt. The limits are those of the specification and the
project's own rows; a stretch or reported row gates nothing. From |run|.

.. include:: datasheet_tables.rst
   :start-after: .. part: characteristics
   :end-before: .. end: characteristics

The rows judged on the fixed-seed mismatch runs, from the same run. The offset row is a statistic
of the run (mean minus and plus three sigma).

.. include:: datasheet_tables.rst
   :start-after: .. part: mismatch
   :end-before: .. end: mismatch

Gain against code
-----------------

.. figure:: ds_gain.png
   :width: 100%

   Gain at 10 kHz against code at default trim at tt, ss_cold and ff_hot, from the dnl bench of |run|
   (extracted), with the model bench's gain of the same run beside it. The right panel is the model's
   departure from the transistors at each code.

The model's agreement with the transistors at code 63 is the row ``model_agreement`` of the
characteristics table.

The model
---------

The model of errors and noise (``tg/model.py``) computes the gain of every code and trim in both modes as
A1·A2(I)·A_buf(I), where I is the tail current that the drawn array gives for that code and trim. A1 comes
from stage 1 with the linearizer in that mode, A_buf from the buffer alone, and A2(I) = gm1·R_L2·α/(1 +
g_out·R_L2) from a sweep of the cascoded stage-2 pair over the tail current, with α the cascode's current
division and g_out its output conductance. Its bench ``model`` runs these block simulations at each
corner and again at the trim point, compares the model with the whole macro at ten codes and trims 0, 8
and 15 in both modes (rows ``model_agreement``, ``model_agreement_lin`` and ``model_agreement_codes``),
and gives the model's DNL (row ``model_dnl_lsb``), its INL (row ``inl``) and a Monte Carlo yield on
trimmed gain, DNL and trim step of 100000 dies in each mode (rows ``model_yield_corner``,
``model_yield_lin`` and, in mismatch samples, ``model_yield``).

The yield draws each die's DAC units, trim legs, load segments, stage-2 pair offset and gm/I_D, lin mode's
diodes and tg_bias's mirrors, with sigmas from block runs of 300 instances at the corner and at the trim
point. In run D7 (``make check`` in a fresh clone of commit 8ac1ac3, tg_dac extracted) the model's worst
gain error over those codes and trims is 0.00071 to 0.00114 dB over the five corners, and its yield is
100 % at every corner but ss_cold, where it is 99.999 % in normal mode and 99.18 % in lin mode (lin mode's
trimmed gain, 14.53 dB there, lies 0.13 dB inside the window of its own target, 14.8 ± 0.4 dB). The
README gives each sigma with its interval. The generated yield table under Long records below is still
run M3's, of the model before these draws. In a mismatch sample each block bench draws its own devices,
so the model describes a different die from the macro of the same sample, and the agreement rows are
judged at the corners only.

DNL and INL
-----------

.. figure:: ds_linearity.png
   :width: 100%

   DNL and INL against code, from the gains of the dnl bench of |run| (extracted) at three corners and in
   every sample of its mismatch run at tt. The LSB is the mean step from code 0 to 63, and the INL is taken
   against the least-squares straight line of the linear gain.

The INL is bowed: the pair's gm/ID falls a little as its tail current rises, so the top codes compress.
The model's INL row (``inl``) states the figure that the specification's stretch row judges.

Trim steps
----------

.. figure:: ds_trim_steps.png
   :width: 100%

   Gain at code 32 for every trim code at 1.8 V and 27 C, relative to trim code 8, and the step between
   adjacent trim codes, from the trim bench of |run| (extracted) on the five corners' processes and in every
   sample of its mismatch run at tt.

Production measures these gains on each die and picks the trim code whose gain at code 32 is nearest the
target of ``tg/trim.py``.

Gain before and after trim
--------------------------

.. figure:: ds_trim_mismatch.png
   :width: 100%

   Gain at code 63 at default trim and at the picked trim in every sample of the trim bench's mismatch run
   at tt, and the trim codes picked, from |run| (extracted).

Input noise
-----------

.. figure:: ds_noise.png
   :width: 100%

   Input-referred noise density at code 63 from the noise_density bench of |char_run| at three corners,
   with the noise bench's densities at 1 kHz and 100 kHz from |run|, and the input noise from 1 kHz to
   1 MHz against code from the noise_codes bench of |long_run|. All from ``.noise``, extracted.

The specification sets the input noise at code 63. At the lowest codes the stage-2 pair's gain is small,
so its noise and the buffer's weigh more at the input; the long records list the codes above the limit.

THD
---

.. figure:: ds_thd.png
   :width: 100%

   THD at code 63, 100 kHz and default trim against the differential output amplitude, from the
   thd_amplitude bench of |char_run| at three corners, with the thd bench's point at 200 mVpp from |run|,
   and THD at 200 mVpp against code from the thd_codes benches of |long_run|. All from transients,
   extracted.

The thd row of the characteristics table is the worse of trim codes 8 and 0 at each corner.

The specification sets THD at code 63. At lower codes the same output needs 67/(code + 4) times the
signal at the weak-inversion pair's gates, whose linear range is a few U_T, so THD rises as the code
falls and the output compresses below the amplitude that the bench sets: the long records below list
the codes at which THD is above -40 dBc with the output set for 200 mVpp. An ADC input that needs
-40 dBc at a low gain code must keep the output amplitude lower there.

Frequency response
------------------

.. figure:: ds_response.png
   :width: 100%

   Differential gain against frequency at codes 0, 32 and 63, from the response bench of |char_run| at
   three corners, with the -3 dB point at code 63 from the ac bench of |run|. Extracted.

Power
-----

.. figure:: ds_power.png
   :width: 100%

   Supply power at code 63, and with pd high the settled current drawn from vdd and the current that the
   PTAT generator, left on with its supply at vdd, pushes into iref, from the power bench of |run|
   (extracted) at the corners at which the rows set them. Row ``iref_powerdown`` itself is judged with the
   generator's supply 50 mV below and above vdd; its figures are in the characteristics table.

Gain-code changes
-----------------

.. figure:: ds_codestep.png
   :width: 100%

   The output's error against each step's final value after the code steps 31 to 32, 32 to 31, 62 to 63,
   63 to 0 and 0 to 63 with 3 mV DC at the input, from the codestep bench of |run| (extracted) at three
   corners, with the band of 0.1 % of the code-63 output and each corner's settling time.

The codes may change while a signal is present. Every step settles within 0.1 % of full scale in the time
of row ``codestep_settle``. The steps of one LSB at the major carry (31 to 32 and back) first err by
several times their own size (row ``codestep_glitch``, reported, above its aim of 3): each bit's dump
line switches one inverter delay after its select line, and a unit's internal node swings about 0.8 V
between the two states, so the tail is short of current for 5 to 10 ns.

Offset
------

.. figure:: ds_offset.png
   :width: 100%

   Input-referred offset at code 63 and default trim in every sample of the dnl bench's mismatch run at
   tt, from |run| (extracted): the output's DC difference divided by the gain. The lines mark the mean and
   the mean plus and minus three sigma.

The offset moves the stage-2 pair off its symmetric point and so sets the second harmonic (see
``doc/design_notes.rst``).

Output common mode
------------------

.. figure:: ds_common_mode.png
   :width: 100%

   DC output common mode against code at supplies of 1.62, 1.8 and 1.98 V, from the common_mode bench of
   |char_run| at three corners, with the ac bench's common mode at codes 0 and 63 at each corner's own
   supply from |run|. Extracted.

The output common mode falls as the code raises the stage-2 current through its loads, and follows the
supply through the resistor loads and the followers. The ADC's input must accept the whole span.

Input common-mode range
-----------------------

.. figure:: ds_input_cm.png
   :width: 100%

   Gain at code 63 and 10 kHz against the input common mode, from the input_cm bench of |char_run| at three
   corners. Extracted.

.. include:: datasheet_tables.rst
   :start-after: .. part: input_cm
   :end-before: .. end: input_cm

Placement and layout of the array
---------------------------------

.. figure:: ds_placement.png
   :width: 100%

   The array's placement table ``layout/tg_dac_placement.txt`` with each group's units on the grid and its
   centroid, each unit's rise above the vss pin in the drawn return path, and the figures of ``make
   placement`` (``python3 -m tg.placement``): the largest centroid error and the worst DNL that linear,
   x², y² and xy threshold gradients and the drawn vss drop cause through the placement. Arithmetic on
   the committed table and a resistor network of the built GDS's vss metal (``tg/ir_drop.py``), no
   simulation.

The kit's mismatch model has no position, so this figure is the evidence of the common centroid. The
gradients' magnitudes and the unit's gm/ID are those of ``tg/placement.py``: 1 mV per 100 um for the
linear gradient, 1 mV at 100 um from the centre for the quadratic ones, and each unit's own rise at
2.8 uA a unit for the vss drop.

.. figure:: tg_dac_layout.png
   :width: 70%

   The drawn array as a map of its sites by group, rendered by ``make layout-png`` from the GDS that
   ``make layout`` builds and the report of a ``signoff run signoff/tg_dac.toml``, whose DRC and LVS
   results it states. Six sets of select drivers (an input inverter, a select driver and a dump driver)
   sit below the unit cells on their own vss, which joins the array's only at the vss pin.

Each row carries vss shields beside vgn, tail and vgc. The array's return current runs in a metal4 mesh
of 3 um straps over the columns, fed from both ends, inside a p+ guard ring. The cell is 121.1 ×
165.4 um.

Only tg_dac is drawn. The other blocks are schematics, and the top keeps estimated wire capacitance for
their connections.

Long records
------------

The sweeps too long for CI. THD and noise at every code are run at tt; the model's yield was drawn with
many dies on every sample of a mismatch run at tt, ss_cold and ff_hot (|yield_run|, with the model before
its block draws; ``make model-yield`` now draws it from the sign-off run's blocks).
Each record gives its bench, its result and its run, and says where a figure lies above the limit that
the specification sets at code 63.

.. include:: datasheet_tables.rst
   :start-after: .. part: long
   :end-before: .. end: long
