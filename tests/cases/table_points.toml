# Off-grid points where a table lookup is compared with a direct ngspice operating point of the same device.
# l in um; vgs, vds and vsb are magnitudes in V. Every point runs at each corner in corners.

corners = [["tt", 27], ["ff", -40]]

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
