"""Addresses and formats of pll_logic's registers that the cases use."""

REGISTERS = {
    "modulus": 0,
    "lock": 3,
    "lock_count_mask": 0xFF,
    "status": 8,
    "refused_bit": 10,
    "codes": 9,
    "fll_code_shift": 5,
    "gain": 13,
    "gain_scale": 256,
    "period_ratio": 15,
    "period_ratio_scale": 64,
    "read_latency": 1,
}
