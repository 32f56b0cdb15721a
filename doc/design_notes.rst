Design notes
============

Hand calculation
----------------

The match, the 200 MHz reflection and the bandwidth were calculated by hand before any device was sized, with ``scripts/hand_calc.py`` (run ``make hand``). Each baseband node is modelled by its admittance for a tone at f_LO + f,

.. code-block:: text

   Ybb = (1 + A)/Rf + j 2 pi f Cbb + (1 - j A)/Rx,     A = A0 / (1 + j f/fp)

where the Rx term comes from the follower of path k-2, which leads path k by a quarter LO period. The bank maps Ybb to the rf pin as Zin = Rsw + (gamma/Ybb) || Rsh with gamma = 0.1187 and Rsh = N gamma/(1 - N gamma) (Rs + Rsw), and C_rf sits in parallel at the pin. The gain to I is (N/2) sinc(pi/N) A Grec times the share of the antenna voltage that reaches the switch side of Rsw, with an output pole at 150 MHz.

The corners scale rppd and cmim by 10% together (wcs up, bcs down). Gate-oxide capacitance moves the other way by 4%, and it sets both the inversion part of Cbb and the LNA pole, so the pole moves by the rppd load and the oxide together. The switch resistance including gaps is taken as 4.2 ohm at tt, 6.0 ohm at slow_cold, 7.5 ohm at slow_hot and 3.0 ohm at fast_cold.

A search over the inversion part of Cbb and the LNA pole gave the widest margin on the 20 MHz window with 15 pF of cmim, 25 pF of inversion capacitance and fp = 30 MHz (A0 = 7, Rf = 3.2 kohm, Rx = 9 kohm, C_rf = 1 pF, Grec = 1.6):

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 at 5 MHz, worse side (dB)
     - Reflection at 200 MHz (dB)
     - Gain at 5 MHz (dB)
     - Gain at 20 MHz relative, upper (dB)
     - Gain at 20 MHz relative, lower (dB)
   * - tt
     - -14.8
     - -1.41
     - 31.9
     - -2.99
     - -3.05
   * - slow_cold
     - -13.2
     - -2.02
     - 32.1
     - -3.58
     - -3.50
   * - slow_hot
     - -13.0
     - -2.53
     - 32.0
     - -3.61
     - -3.56
   * - fast_cold
     - -15.3
     - -1.01
     - 31.5
     - -2.38
     - -2.63

The 20 MHz window keeps 0.38 dB of margin at fast_cold and 0.39 dB at slow_hot, which meets the 0.3 dB that the plan asks for. The plan's pole of 39 MHz left only 0.15 dB at fast_cold, so the LNA pole was moved to 30 MHz. With C_rf = 1.3 pF and Rx left at 9 kohm, the lower side gains 0.4 dB of S11 and the two sides of the 20 MHz figure split by 0.2 dB. Rx = 6.9 kohm restores the balance, so Rx follows the extracted C_rf.

Design failures
---------------

Each entry gives what failed, its cause and the fix.
