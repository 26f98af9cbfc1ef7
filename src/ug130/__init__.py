"""ug130_cml library builder: template, layout generator, sign-off harness."""
