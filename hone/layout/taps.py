"""Contacted substrate and well taps."""

from hone.layout.canvas import Rect

TAP = 340
TAP_CONTACT_END = 120
LI_END = 40
MCON_END = 200
METAL_END = 140


def tap(canvas, kind, rect, metal=True, metal_rect=None):
    """Draw a contacted tap strip of kind "p" (P+ in the substrate) or "n" (N+ in a well).

    The strip runs along its longer side. Metal1 on top is optional; a strip without it keeps
    only local interconnect, so that metal1 may cross it.
    """
    diffusion, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    canvas.paint(diffusion, rect)
    horizontal = rect.width >= rect.height
    if horizontal:
        middle = (rect.y0 + rect.y1) // 2
        contact_rect = Rect(rect.x0 + TAP_CONTACT_END, middle - 85, rect.x1 - TAP_CONTACT_END, middle + 85)
        li = Rect(rect.x0 + LI_END, contact_rect.y0, rect.x1 - LI_END, contact_rect.y1)
        mcon = Rect(rect.x0 + MCON_END, middle - 85, rect.x1 - MCON_END, middle + 85)
        metal1 = Rect(rect.x0 + METAL_END, middle - 150, rect.x1 - METAL_END, middle + 150)
    else:
        middle = (rect.x0 + rect.x1) // 2
        contact_rect = Rect(middle - 85, rect.y0 + TAP_CONTACT_END, middle + 85, rect.y1 - TAP_CONTACT_END)
        li = Rect(contact_rect.x0, rect.y0 + LI_END, contact_rect.x1, rect.y1 - LI_END)
        mcon = Rect(middle - 85, rect.y0 + MCON_END, middle + 85, rect.y1 - MCON_END)
        metal1 = Rect(middle - 150, rect.y0 + METAL_END, middle + 150, rect.y1 - METAL_END)
    canvas.paint(contact, contact_rect)
    canvas.paint("locali", li)
    if metal:
        canvas.paint("mcon", mcon)
        canvas.paint("metal1", metal_rect if metal_rect is not None else metal1)


def ring(canvas, kind, outer, width=TAP, metal=True, side_metal=None):
    """Draw a closed tap ring inside OUTER, four strips of WIDTH that overlap at the corners.

    SIDE_METAL, when given, overrides METAL on the left and right sides only.
    """
    side_metal = metal if side_metal is None else side_metal
    tap(canvas, kind, Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1), metal)
    tap(canvas, kind, Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width), metal)
    tap(canvas, kind, Rect(outer.x0, outer.y0, outer.x0 + width, outer.y1), side_metal)
    tap(canvas, kind, Rect(outer.x1 - width, outer.y0, outer.x1, outer.y1), side_metal)
