# Loads the kit's SG13_dev PCell library into a `klayout -b` session,
# where the technology's autorun macros are not run.
import os
import sys

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(root)
sys.path.append(os.path.join(root, "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402,F401
