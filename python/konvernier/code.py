"""The code equation (konvernier architecture, section 4), one function for benches, model and logic.

F = number of ones in FT after bubble correction; c = (j - 7) mod 8 with j the tap that SEL
names; v = 8*c + 7 - F = floor(t/LSB) with t the event's time after the TZ edge;
CODE = v mod 64; BORROW = (v < 0). ERR: SEL not one-hot, or F = 10 (STOP late or missing).
"""
from dataclasses import dataclass

N_TAPS = 8
N_FINE = 10
TREF_PS = 1000.0
LSB_PS = TREF_PS / 64


@dataclass(frozen=True)
class Code:
    code: int
    borrow: int
    err: int
    v: int


def bubble_correct(ft):
    """Thermometer FT[0..9] (ones first) with single bubbles removed by a 3-input majority.

    Bit k takes the majority of FT[k-1], FT[k], FT[k+1], with FT[-1] = 1 and FT[10] = 0.
    """
    bits = [1] + [int(b) for b in ft] + [0]
    return [1 if bits[k - 1] + bits[k] + bits[k + 1] >= 2 else 0 for k in range(1, len(bits) - 1)]


def code_equation(sel, ft):
    """CODE, BORROW, ERR and v from SEL[7:0] (one-hot, index = tap j) and FT[9:0]."""
    sel = [int(b) for b in sel]
    ft = [int(b) for b in ft]
    if len(sel) != N_TAPS or len(ft) != N_FINE:
        raise ValueError("SEL has 8 bits and FT 10")
    f = sum(bubble_correct(ft))
    ones = [j for j, b in enumerate(sel) if b]
    if len(ones) != 1 or f == N_FINE:
        return Code(code=0, borrow=0, err=1, v=0)
    c = (ones[0] - 7) % N_TAPS
    v = 8 * c + 7 - f
    return Code(code=v % 64, borrow=int(v < 0), err=0, v=v)


def ideal_v(t_ps):
    """floor(t/LSB): the ideal v of an event t ps after the TZ edge."""
    import math
    return math.floor(t_ps / LSB_PS)
