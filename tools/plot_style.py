# ==============================================================================
# plot_style.py -- shared finish of the datasheet plots
# ==============================================================================

import matplotlib

matplotlib.use("Agg")


def finish(figure, axes_list, png, legend=None):
    """Grid and legend on each axes, then write the figure to png."""
    for axes in axes_list:
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, **(legend or {}))
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"wrote {png}")
