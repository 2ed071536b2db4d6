"""doc/flow-ogl_stepper.png: the flow's own picture of the routed stepper (ORFS final_routing),
halved, from the last run of flow/run.sh."""
import sys

import matplotlib.image as mpimg

SOURCE = "build/flow/reports/ihp-sg13g2/ogl_stepper/base/final_routing.webp.png"
TARGET = "doc/flow-ogl_stepper.png"

try:
    image = mpimg.imread(SOURCE)
except FileNotFoundError:
    sys.exit(f"{SOURCE} is missing: run flow/run.sh first")
mpimg.imsave(TARGET, image[::2, ::2, :3])
