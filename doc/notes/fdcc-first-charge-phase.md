# First charge phase after RST started 10 mV high

Runs of the divider bench with samples outside the project's seeds (20 mV sigma on every FinFET of the
FDCC and the CKL tap) counted the first FB period after the RST release one CK cycle short at ff,
7 + 10 (6 + 10), while the five periods after it counted 7 + 10 with the codes 5.4 % inside their
windows.

## Cause

Hand runs of the divider bench's check deck at ff (nominal devices, 4.25 GHz, ICHG 3240 and IDIS 2119
from the sign-off run of 4f09259, schematic) released RST at 16 phases of CK, 8 spread over the period
and 8 within 15 ps of a CK falling edge. The reset flip-flop released `clear` 17 to 18 ps after a CK
rising edge every time, and the first charge packet filled 0.94 of the low half as every later packet
does, so the phase of RST was not the cause.

The start of C1 was. In reset a 4-fin device held C1 at VSS, and the first charge phase began from
−0.8 mV. Every later charge phase began where the over-charge pull-down leaves C1 when it lets go,
−10.4 mV. After six packets the first phase stood at 441 mV against 435 mV (1.4 % of the travel) and
tripped at the end of the sixth packet, where the flip-flop's deadline only just missed it. A sample
whose offsets widen that gap or shift the deadline counts the first phase short.

## Fix

The over-charge pull-down now also holds C1 in reset, and the separate clear device is gone. The
pull-down's gate is an OAI21 of trig, fb_n and a reset term, so in reset it is on whatever state the
trigger was left in. The reset term is NAND2(clear, pull_up), which waits for the over-charge pull-up
to be off, because a reset raised mid over-charge would otherwise have both devices on at once. The
pull-down lets go a clock-to-output delay after the CK rising edge that releases `clear`, as it does
after FB falls in every period, so the first charge phase starts from the same level.

A first try gated the pull-down as NOR2(trig, NOR2(FB, clear)). The design review found that a reset
raised while the trigger is high (from the upper trip to the end of the discharge phase) then left C1
floating at 0.27 to 0.75 V, and FB rose on the CK edge that released it, seven cycles early, at ff,
tt and ss (design review, R52). An OAI21 with a plain clear_n reset leg held C1 but overlapped the
pull-up for 18 to 28 ps when RST rose mid over-charge at ff, hence the NAND2.

## Results

Hand runs on the schematic with the nominal devices of the sign-off run of 4f09259, 7 + 10 at
4.25 GHz, with the final gating:

| Case | Corner | First charge phase starts | After six packets, first phase against later | First FB rise after the release |
|---|---|---|---|---|
| RST released once, at 8 phases of CK | ff | −11.0 mV (later phases −10.5 mV) | 435.4 against 439.1 mV | 7 + 10 at every phase |
| RST raised mid discharge, released 8 ns later | ff, tt, ss | | | 7 cycles after the releasing edge |
| RST raised mid over-charge, released 9 ns later | ff | | | 7 cycles, no overlap of the two over-charge devices |

The first packet is still about 4 mV smaller than the first packet of later phases, so after six
packets the first phase stands 0.8 % of the travel below the later ones, against 1.4 % above them
before. The divider bench now releases RST at eight phases of CK for every sample and corner, raising
it again in the charge and in the discharge phase, and counts the first period with the rest.
