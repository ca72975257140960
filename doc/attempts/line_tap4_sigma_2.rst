line_tap4_sigma, attempt 2: longer tail and head for their shares
=================================================================

The tail's and the head's terms (0.71 and 0.87 % of the stage delay) are
over their shares of 0.5 %. The sizer was let size both by their shares,
with the measured weights, over every stored length from 0.5 to 4 um.

- The first proposal put the head at L 2. k_d measured on it refused the
  range at ss, and the widened head (43.8 um at L 2) took k_d at the typical
  lock to 0.301, under its least of 0.35. The build stopped there.
- With the head at 49.2 um the sizer moved it to L 3 for its share. At ff
  the measured delay then fell as VCN fell, and the k_d table could not be
  read.
- The tail at L 2 alone, on the issue-7 stage, took k_d at the typical lock
  from 0.415 to 0.325 and the slew from 3.11 to 2.89 mV/ps (k_d decks at tt).
- Held to L 1 and sized by its share, the tail came out 74 um wide with VCN
  at 0.64 V, near weak inversion, for a term of 0.52 % against 0.71 % at
  6.9 um.

No line was built from these stages. The kit's source_lmax is now 1 um and
the tail and the head are sized by compliance and range (finding B18).
