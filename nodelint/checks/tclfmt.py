# Python values as Tcl text (lists and dicts), so the Tcl side reads results
# with `read` instead of a JSON parser (tcllib's takes seconds on large runs).
SPECIAL = set('\\{}[]$";# \t\n\r')


def word(s):
    """One Tcl list element: every special character backslash-escaped."""
    if s == '':
        return '{}'
    out = []
    for ch in s:
        if ch == '\n':
            out.append('\\n')
        elif ch == '\t':
            out.append('\\t')
        elif ch == '\r':
            out.append('\\r')
        elif ch in SPECIAL:
            out.append('\\' + ch)
        else:
            out.append(ch)
    return ''.join(out)


def tcl(v):
    if isinstance(v, dict):
        return ' '.join('%s {%s}' % (word(str(k)), tcl(x)) if isinstance(x, (dict, list, tuple)) else
                        '%s %s' % (word(str(k)), tcl(x)) for k, x in v.items())
    if isinstance(v, (list, tuple)):
        return ' '.join('{%s}' % tcl(x) if isinstance(x, (dict, list, tuple)) else tcl(x) for x in v)
    if v is None:
        return '{}'
    if isinstance(v, bool):
        return '1' if v else '0'
    if isinstance(v, (int, float)):
        return repr(v)
    return word(str(v))
