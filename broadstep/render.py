import jinja2

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("broadstep", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=False,
)


def render(template, **values):
    return ENVIRONMENT.get_template(template).render(**values)
