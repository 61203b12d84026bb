Records that the project writes itself for its tests: synthetic sine, ramp and transition records for the analysis library, and the servo cases.
