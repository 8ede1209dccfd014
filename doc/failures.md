# Design failures

Each entry is a failure met while building the driver, with its cause and the fix.

## LO skew that cancelled itself

The first bench harness widened lo_p's high pulse and narrowed lo_n's low pulse by the same skew, meaning to move the duty of the differential LO. The falling zero crossing lies halfway between the two legs' edges, so the two shifts cancelled and the duty stayed at 50 %. The fix widens lo_p's pulse alone by twice the skew, which delays the falling crossing by the skew (duty 0.5 + lo_skew/period).
