# ring: V-to-I ran out of headroom at VH, hot

**What failed.** Bench ring (schematic, tt, 105 C, run outside signoff on the locked corner's
parameters) gave a tuning curve of -11 % / +6 % about VM against -18 % / +17 % at 0 C, and a
local Kvco at VM 27 % above the VL..VH secant (band 10: 3.6 against 2.9 GHz/V); the loop's
budget allows 15 %.

**Cause.** A DC sweep of the vco alone at 105 C showed the V-to-I's PMOS diode Mpa (nfin 4)
taking 0.51 V at 44 uA, so the drain of Mv fell to 0.19 V with its source at 0.09 V: Mv left
saturation above about 0.45 V and the current flattened toward VH.

**Fix.** Mpa nfin 16 (va stays above 0.31 V at VH), Mv nfin 16 with Rdeg 2.5 k (its Vgs stays near
threshold, so Rdeg sets the slope), mirror 3x into Mnb (nfin 8) and Mtv nfin 30. The DC sweep is
then linear from 0.30 V up, at 0 C and 105 C (about 200 uA/V). The ring bench at 105 C still shows
-8 % / +6 %: what is left comes from the tails (Mtf, Mtv share a tail node at about 0.17 V, in
triode when the current is high), not from the V-to-I. Open: a larger tail and input pair would
straighten it further at the cost of node capacitance.
