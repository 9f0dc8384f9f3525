# ==============================================================================
# __init__.py -- pistil measurement package
# ==============================================================================

import os


def in_run_folder(name):
    """A relative file name taken in the bench's run folder, where signoff runs a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(name):
        return os.path.join(folder, name)
    return name
