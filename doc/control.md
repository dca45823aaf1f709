# Control logic

The control logic is not built yet. Until it is, the loop benches set its
codes (band, N, pump trim, w) and its preset voltage by hand. This note holds
the rules that the logic must follow, so that the circuits and the logic agree
on them.

## Registers

| register | contents |
|---|---|
| CTRL | enable, start, auto-relock, band override |
| N | 10 to 14, other values are refused and flagged |
| ICP_TRIM | read back, or written when the automatic trim is off |
| W | 40 to 63, applied only while the flying adder is held in reset |
| BAND | read back, or written as the override |
| STATUS | busy, locked, lost, cal_fail, sequencer state |

## Codes shared with the circuits

- Band code b switches in b units of capacitance on every ring node, so the
  frequency falls as the code rises.
- The pump runs N units (icp[3:0] = N) of unit = 0.8 uA + 0.12 uA x trim,
  for trim = 0 to 15. The trim is chosen so that unit x Kv = 2 uA x 5 GHz/V.
- The preset block drives vctrl to 0.5000, 0.5714 or 0.6429 x VDD for
  sel = 01, 10 and 11 (vmid - 50 mV, vmid and vmid + 50 mV at 0.7 V), and
  to vmid for sel = 00. The pump's output legs are off while vpre is high.

## Sequence

Bias settle, vctrl preset to vmid, a binary band search over five steps
(fb counted over 64 reference cycles), the Kv measurement at vmid - 50 mV
and vmid + 50 mV over 128 reference cycles each, the pump trim, loop closing
and wait for lock. On lock the flying adder is released. When the nearest
band is an end band that is out of tolerance at vmid, the loop is still
closed on it, and cal_fail is set only if lock does not follow within a
timeout.

## Lock and loss of lock

The detector counts fb in its own domain (Gray code, two-flop synchroniser)
over 64-cycle windows. Lock needs the count error summed over four
consecutive windows to stay within one.

From loop closing on, the logic also keeps a running fb-minus-reference
count that is never cleared between windows. After lock, lost is set when
that count moves more than one count from its value at lock, and the loop
relocks when auto-relock is set. A loop that slips cycles therefore never
stays locked, whether it runs 4 % slow (two or three counts a window, below
the window threshold) or 0.3 % slow (less than one count over four windows).
The logic bench must show both cases.
