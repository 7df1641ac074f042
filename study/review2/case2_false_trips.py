"""Case 2: share of tamper sensors that trip at the slow corner's supply and temperature."""
import math

SUPPLY_V = 1.08
SIGMA_V = 0.015
TRIP_25C_V = 0.975
SLOPE_V_PER_C = 0.001
SAMPLES = 200


def share_above(limit, mean, sigma):
    return 0.5 * math.erfc((limit - mean) / (sigma * math.sqrt(2)))


for name, temp_c, supply_v in (("slow", 125, SUPPLY_V), ("typ", 25, 1.2)):
    mean_v = TRIP_25C_V + SLOPE_V_PER_C * (temp_c - 25)
    share = share_above(supply_v, mean_v, SIGMA_V)
    print(f"{name}_trip_mean_v = {mean_v:.3f}")
    print(f"{name}_margin_sigma = {(supply_v - mean_v) / SIGMA_V:.2f}")
    print(f"{name}_trip_share = {share:.4g}")
    print(f"{name}_trips_in_{SAMPLES} = {share * SAMPLES:.1f}")
