# Off-grid points where a table lookup is compared with a direct ngspice operating point of the same device.
# l in um; vgs, vds and vsb are magnitudes in V. Every point runs at each corner in corners.

corners = [["tt", 27], ["ff", -40], ["sf", 27], ["fs", 27]]

nmos = [
  [1.2, 0.93, 1.23, 0.35],
  [0.7, 1.37, 2.17, 0.1],
  [2.5, 0.81, 0.62, 1.1],
  [0.52, 1.63, 0.33, 0.2],
  [4.2, 0.77, 1.77, 0.65],
  [7.3, 1.12, 2.93, 0.05],
  [1.3, 1.05, 0.45, 2.35],
  [0.85, 0.62, 1.45, 0.0],
]

pmos = [
  [1.2, 1.08, 1.23, 0.35],
  [0.7, 1.52, 2.17, 0.1],
  [2.5, 0.96, 0.62, 1.1],
  [0.52, 1.78, 0.33, 0.2],
  [4.2, 0.92, 1.77, 0.65],
  [7.3, 1.27, 2.93, 0.05],
  [1.3, 1.2, 0.45, 2.35],
  [0.85, 0.77, 1.45, 0.0],
]

# the reset switch and its dummy, in triode at their own bias and in saturation
nmos_narrow = [
  [0.6, 1.67, 0.033, 1.62],
  [0.55, 1.02, 1.23, 0.35],
  [0.47, 1.37, 0.33, 0.2],
  [0.7, 0.81, 2.17, 1.1],
  [0.6, 2.47, 0.062, 0.8],
  [0.52, 0.62, 1.45, 0.0],
]

# Lookups that miss their tolerance. The tests hold each as a strict xfail, and compare-tables lists it without failing.
[[known_misses]]
device = "nmos_narrow"
corner = ["ff", -40]
point = [0.7, 0.81, 2.17, 1.1]
reason = """ID/W lies 3.3% below the operating point near threshold, because the narrow table's four lengths leave the \
cubic in log l loose between 0.6 and 0.8 um (within 0.8% at the grid lengths)"""

[[known_misses]]
device = "nmos_narrow"
corner = ["sf", 27]
point = [0.7, 0.81, 2.17, 1.1]
reason = """ID/W lies 2.2% above the operating point near threshold, because the narrow table's four lengths leave the \
cubic in log l loose between 0.6 and 0.8 um (within 0.3% at the grid lengths)"""
