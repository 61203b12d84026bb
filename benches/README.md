ngspice decks and their post scripts. A sign-off bench starts with its title line, is fed from {vdd}, drives its inputs through 50 ohm and prints its figures as name = value. The comparator's decks in offset and comparator_timing, one a kit, are written by `python -m nyatile.comparator.decks` (and into build/KIT by `make build`, which the configurations run), and their post scripts read what each run left in its folder. The decks in review are the short runs behind the design review cases.
