ngspice decks and their post scripts. A sign-off bench starts with its title line, is fed from {vdd}, drives its inputs through 50 ohm and prints its figures as name = value. The decks in review are the short runs behind the design review cases.
