import pytest

from uvtau import characterise
from uvtau.models import write_model_include


@pytest.fixture(scope="module")
def build(tmp_path_factory, cfg):
    """A build folder of its own, with the tt model include."""
    folder = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "BUILD", folder)
        models = write_model_include(cfg.models_path, "tt", folder / "models" / "tt.spice")
        yield folder, models
