//! Integer layout geometry

use crate::kit::layers::Layer;

/// Axis-aligned rectangle in nm
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Build from two corners in any order
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// Build from a centre and a size
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// Grow by `margin` on every side
    pub fn grow(&self, margin: i64) -> Rect {
        Rect::new(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Smallest rectangle holding both
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// True when `other` lies wholly inside
    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    /// True when the two share area or touch
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }
}

/// A rectangle on a layer, with the net it carries when known
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A text label on a metal layer
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
    pub text: String,
}

/// Flat geometry of one cell
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// Port name, layer and pin rectangle
    pub pins: Vec<(String, Layer, Rect)>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    /// Add a port: metal, label and pin
    pub fn add_pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.add_net(layer, rect, name);
        let (x, y) = rect.centre();
        self.labels.push(Label { layer, x, y, text: name.to_string() });
        self.pins.push((name.to_string(), layer, rect));
    }

    /// Add a net name without a pin, so that extraction keeps the name
    pub fn add_label(&mut self, name: &str, layer: Layer, rect: Rect) {
        let (x, y) = rect.centre();
        self.labels.push(Label { layer, x, y, text: name.to_string() });
    }

    /// The widest shape of a net on the highest metal that carries a label
    pub fn label_site(&self, net: &str) -> Option<(Layer, Rect)> {
        let layers = [Layer::Met4, Layer::Met3, Layer::Met2, Layer::Met1, Layer::Li];
        layers.iter().find_map(|layer| {
            self.shapes
                .iter()
                .filter(|s| s.layer == *layer && s.net.as_deref() == Some(net))
                .map(|s| s.rect)
                .max_by_key(|r| r.width().min(r.height()))
                .map(|r| (*layer, r))
        })
    }

    /// Copy another layout in, moved by (dx, dy)
    pub fn place(&mut self, other: &Layout, dx: i64, dy: i64) {
        for shape in &other.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: shape.rect.shift(dx, dy), net: shape.net.clone() });
        }
    }

    /// A copy moved by (dx, dy), with its labels and pins
    pub fn moved(&self, dx: i64, dy: i64) -> Layout {
        let mut layout = Layout::new(&self.name);
        layout.place(self, dx, dy);
        layout.labels = self
            .labels
            .iter()
            .map(|l| Label { layer: l.layer, x: l.x + dx, y: l.y + dy, text: l.text.clone() })
            .collect();
        layout.pins = self.pins.iter().map(|(name, layer, rect)| (name.clone(), *layer, rect.shift(dx, dy))).collect();
        layout
    }

    /// Bounding box of every shape
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    /// Bounding box of the shapes on one layer
    pub fn bbox_of(&self, layer: Layer) -> Option<Rect> {
        self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).reduce(|a, b| a.union(&b))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_orders_corners() {
        let rect = Rect::new(10, 20, 0, 5);
        assert_eq!((rect.x0, rect.y0, rect.x1, rect.y1), (0, 5, 10, 20));
        assert_eq!(rect.width(), 10);
    }

    #[test]
    fn union_and_touch() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(10, 0, 20, 5);
        assert!(a.touches(&b));
        assert!(!a.touches(&Rect::new(11, 0, 20, 5)));
        assert_eq!(a.union(&b), Rect::new(0, 0, 20, 10));
    }

    #[test]
    fn contains_holds_edges_and_refuses_a_step_past_any() {
        let outer = Rect::new(0, 0, 10, 10);
        assert!(outer.contains(&outer));
        for past in [Rect::new(-1, 0, 10, 10), Rect::new(0, -1, 10, 10), Rect::new(0, 0, 11, 10), Rect::new(0, 0, 10, 11)] {
            assert!(!outer.contains(&past), "{past:?}");
            assert!(past.contains(&outer), "{past:?}");
        }
    }

    #[test]
    fn moved_takes_labels_and_pins() {
        let mut layout = Layout::new("cell");
        layout.add(Layer::Met1, Rect::new(-500, -300, 0, 0));
        layout.add_pin("A", Layer::Met2, Rect::new(-400, -200, -100, -100));
        let moved = layout.moved(500, 300);
        assert_eq!(moved.name, "cell");
        assert_eq!(moved.bbox(), Some(Rect::new(0, 0, 500, 300)));
        assert_eq!(moved.shapes.len(), 2);
        assert_eq!(moved.pins, vec![("A".to_string(), Layer::Met2, Rect::new(100, 100, 400, 200))]);
        assert_eq!((moved.labels[0].x, moved.labels[0].y), (250, 150));
        assert_eq!(moved.labels[0].text, "A");
    }
}
