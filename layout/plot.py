# Puts the rendered layout under a caption that names the run and the commit.
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

raw, png, caption = sys.argv[1:4]
image = plt.imread(raw)
figure, axes = plt.subplots(figsize=(6.4, 6.0), dpi=100)
axes.imshow(image)
axes.set_axis_off()
axes.set_title(caption, fontsize=8)
figure.tight_layout()
figure.savefig(png)
