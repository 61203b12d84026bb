import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nyatile.comparator.readout import main  # noqa: E402

sys.exit(main("comparator_timing"))
